model comparison: the transistor channel's transimpedance, and its DC transfer for THD
.param q=1000
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0
itest 0 iin dc 0 ac 1

.control
* KLU solves the channel in about half the time
option klu
op
source $ROOT/benches/guards.ngs

ac dec 40 1k 100meg
let zt = v(out) - v(vmid)
wrdata channel_ac.dat zt

* Newton lands far inside reltol on these input errors of a few uV: reltol at 1e-6 moved no harmonic in
* its fourth digit. Each sweep starts at zero input, because a start at full swing can fail to converge
* where the channel is wired wrong.
option reltol=1e-4
dc itest 0 4.4u 0.2u
let out_v = v(out) - v(vmid)
let error_a0 = v(vmid) - v(iin)
let error_a1 = v(xdut.tia_out) - v(xdut.xina.g1)
let error_a2 = v(ref) - v(xdut.xina.g2)
let error_a3 = v(xdut.xina.p) - v(xdut.xina.n)
wrdata channel_dc_up.dat out_v error_a0 error_a1 error_a2 error_a3
dc itest 0 -4.4u -0.2u
let out_v = v(out) - v(vmid)
let error_a0 = v(vmid) - v(iin)
let error_a1 = v(xdut.tia_out) - v(xdut.xina.g1)
let error_a2 = v(ref) - v(xdut.xina.g2)
let error_a3 = v(xdut.xina.p) - v(xdut.xina.n)
wrdata channel_dc_down.dat out_v error_a0 error_a1 error_a2 error_a3

* TRIM AT 0000000, 1000000 AND 1111111
* Each let comes again before its source, because a vector made after an analysis belongs to
* that analysis's plot and is gone at the next op.
let trim_supply = @vsup[dc]
let trim_code = 0
source $ROOT/benches/trim_code.ngs
op
let trim_out_low = v(out) - v(vmid)
print trim_out_low
set guard_file = guards_trim_low.dat
source $ROOT/benches/guards.ngs

let trim_supply = @vsup[dc]
let trim_code = 64
source $ROOT/benches/trim_code.ngs
op
let trim_out_middle = v(out) - v(vmid)
print trim_out_middle
set guard_file = guards_trim_middle.dat
source $ROOT/benches/guards.ngs

let trim_supply = @vsup[dc]
let trim_code = 127
source $ROOT/benches/trim_code.ngs
op
let trim_out_high = v(out) - v(vmid)
print trim_out_high
set guard_file = guards_trim_high.dat
source $ROOT/benches/guards.ngs
.endc
.end
