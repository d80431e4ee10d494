channel func bench: resonator driven at f0, 4 uA peak motional current, REF from the drive
.param q=50
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref sin(0 0.4 100k)
vdrvb drvbs drvref sin(0 -0.4 100k)    $ antiphase drive for the REF replica
.save v(out) v(vmid) v(vdd) v(xdut.tia_out) v(drv) v(xres.m1)
.save i(vreference)

.control
tran 50n 1m 0 100n
let vout = v(out) - v(vmid)
let imot = (v(drv) - v(xres.m1)) / 100k
wrdata func.dat vout imot
source $ROOT/benches/guards.ngs

* motional branch open: what is left at OUT is the feedthrough that REF did not cancel
alter @r.xres.rm[resistance] = 1e15
tran 50n 200u 0 100n
let vout = v(out) - v(vmid)
wrdata feedthrough.dat vout
.endc
.end
