channel startup bench: supply ramps of 10 us and 1 ms from 0 V, then EN raised after a ramp held low, every node at 0 V
.param q=1000
.param tramp=10u
.param ten=40u
.csparam vlevel={vdd}
.csparam ten={ten}
.include $ROOT/benches/channel_bench.spice
vsup vsup 0 pwl(0 0 {tramp} {vdd})
vdrv drvs drvref 0
vdrvb drvbs drvref 0
.save v(out) v(vmid) v(vdd) v(en) v(xdut.tia_out) i(vreference)

.control
* KLU solves the channel in about half the time
option klu
* FAST RAMP
set guard_file = guards_fast.dat
tran 20n 60u 0 100n uic
source $ROOT/benches/guards.ngs

* SLOW RAMP
alterparam tramp=1m
reset
set guard_file = guards.dat
tran 1u 1.1m 0 1u uic
source $ROOT/benches/guards.ngs

* EN EDGE
* EN is held low through the fast ramp and raised 30 us after it, with a 10 ns edge. This case
* runs with Gear integration, because under the trapezoidal rule the edge left the 1 ohm supply
* node ringing from step to step, which moved the reference by 1% at tt and 125 C.
alterparam tramp=10u
reset
option method=gear
let rise_end = ten + 10n
alter @ven[pwl] = [ 0 0 $&ten 0 $&rise_end $&vlevel ]
set guard_file = guards_en.dat
tran 20n 100u 0 100n uic
source $ROOT/benches/guards.ngs
let en = v(en)
wrdata startup_en.dat en
.endc
.end
