channel powerdown bench: EN low, then high, with a 4 uA peak current source at IIN throughout
.param q=50
.param tfall=10u
* At and below 27 C the idle current still falls as 1/t at the end of the EN-low part, because
* each op-amp's PMOS gates drift up on their own diode's subthreshold current, so it reads high.
.param tlow=200u
.param tafter=160u
.param tedge=10n
.csparam vlevel={vdd}
.csparam tfall={tfall}
.csparam trise={tfall + tlow}
.csparam tedge={tedge}
.csparam tstop={tfall + tlow + tafter}
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0

* SIGNAL SOURCE BESIDE THE RESONATOR
* 1 Mohm and 2 pF of source impedance, returned to VMID so that it takes no DC current from the
* summing node.
isignal 0 iin sin(0 4u 100k)
rsource iin vmid 1meg
csource iin 0 2p

.save v(out) v(vmid) v(vdd) v(en) v(xdut.tia_out) i(vsup)
.save i(vreference)

.control
* KLU solves the channel in about half the time
option klu
* EN EDGES
let fall_end = tfall + tedge
let rise_end = trise + tedge
alter @ven[pwl] = [ 0 $&vlevel $&tfall $&vlevel $&fall_end 0 $&trise 0 $&rise_end $&vlevel ]

* The motional branch is opened. With EN low IIN is no virtual ground, so the source's current
* would ring up the idle resonator and its 2Q/w0 decay would be read as the channel's wake-up.
alter @r.xres.rm[resistance] = 1e15

tran 50n $&tstop 0 100n
let isup = i(vsup)
let out = v(out)
let vmid = v(vmid)
let tia = v(xdut.tia_out)
let en = v(en)
let supply = v(vdd)
wrdata powerdown.dat isup out vmid tia en supply
source $ROOT/benches/guards.ngs
.endc
.end
