channel func bench: resonator driven at f0, 4 uA peak motional current, REF from the drive
.param q=50
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref sin(0 0.4 100k 0 0 90)
vdrvb drvbs drvref sin(0 -0.4 100k 0 0 90)    $ antiphase drive for the REF replica

* STEADY START
* The run starts at the drive's peak with the motional branch already carrying its 4 uA, so
* it begins in steady state instead of ringing up over 6 x 2Q/w0 (1 ms at Q = 50). The
* source carries that current through the operating point and steps off within 1 ns. Both runs
* end with 100 us to read; 150 us in both moved Zt at tt by 1e-6 of itself against 1 ms.
ikick xres.m2 iin pwl(0 4u 1n 0)
.save v(out) v(vmid) v(vdd) v(xdut.tia_out) v(drv) v(xres.m1)
.save i(vreference)

.control
option klu
tran 50n 200u 0 100n
let vout = v(out) - v(vmid)
let imot = (v(drv) - v(xres.m1)) / 100k
wrdata func.dat vout imot
source $ROOT/benches/guards.ngs

* motional branch open: what is left at OUT is the feedthrough that REF did not cancel
alter @r.xres.rm[resistance] = 1e15
alter @ikick[pwl] = [ 0 0 1n 0 ]
tran 50n 150u 0 100n
let vout = v(out) - v(vmid)
wrdata feedthrough.dat vout
.endc
.end
