channel startup bench: supply ramps of 10 us and 1 ms from 0 V, every node at 0 V
.param q=1000
.param tramp=10u
.include $ROOT/benches/channel_bench.spice
vsup vsup 0 pwl(0 0 {tramp} {vdd})
vdrv drvs drvref 0
vdrvb drvbs drvref 0
.save v(out) v(vmid) v(vdd) v(xdut.tia_out)
.save @m.xdut.xbias.xmout0.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 20n 60u 0 100n uic
let iref = @m.xdut.xbias.xmout0.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup_fast.dat iref

alterparam tramp=1m
reset
tran 1u 1.1m 0 1u uic
let iref = @m.xdut.xbias.xmout0.msky130_fd_pr__pfet_01v8_lvt[id]
let supply = v(vdd)
wrdata startup_slow.dat iref supply
source $ROOT/benches/guards.ngs
.endc
.end
