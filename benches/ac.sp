channel ac bench: transimpedance and bandwidth into 10 pF
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0
itest 0 iin dc 0 ac 1    $ current into IIN, the resonator as its source impedance

.control
* KLU solves the channel in about half the time
option klu
op
source $ROOT/benches/guards.ngs
ac dec 40 1k 100meg
let zt = v(out) - v(vmid)
wrdata ac.dat zt
.endc
.end
