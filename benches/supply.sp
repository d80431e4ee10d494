channel supply bench: idle supply current after start-up
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0
.save v(out) v(vmid) v(vdd) v(xdut.tia_out) i(vsup)
.save i(vreference)

.control
* KLU solves the channel in about half the time
option klu
tran 100n 100u 0 1u
let isup = i(vsup)
wrdata supply.dat isup
source $ROOT/benches/guards.ngs
.endc
.end
