channel offset bench: output offset with no input current
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0

.control
* KLU solves the channel in about half the time
option klu
op
let vout = v(out) - v(vmid)
wrdata offset.dat vout
source $ROOT/benches/guards.ngs
.endc
.end
