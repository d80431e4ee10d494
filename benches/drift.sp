channel drift bench: offset at -40 C and 125 C in one run
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0

.control
* KLU solves the channel in about half the time
option klu
option temp=125
op
let vout = v(out) - v(vmid)
wrdata drift_hot.dat vout
set guard_file = guards_hot.dat
source $ROOT/benches/guards.ngs

option temp=-40
op
let vout = v(out) - v(vmid)
wrdata drift_cold.dat vout
set guard_file = guards.dat
source $ROOT/benches/guards.ngs

let tcold = -40
let thot = 125
wrdata drift_temps.dat tcold thot
.endc
.end
