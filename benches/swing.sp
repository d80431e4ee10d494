channel swing bench: DC transfer of OUT - VMID against the current into IIN, to both rails
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0
itest 0 iin dc 0    $ current into IIN
.save v(out) v(vmid) v(vdd) v(xdut.tia_out)
.save i(vreference)

.control
op
source $ROOT/benches/guards.ngs

* Each side is swept out from zero, because a sweep that starts with OUT at a rail may find no
* operating point.
dc itest 0 12u 0.02u
let vout = v(out) - v(vmid)
wrdata swing_positive.dat vout
dc itest 0 -12u -0.02u
let vout = v(out) - v(vmid)
wrdata swing_negative.dat vout
.endc
.end
