cal_cmp trip point: IN held by a servo where CMP sits at mid-supply, one operating point
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS
* One unit of the bias cell's PMOS mirror feeds IB, as in the channel.
iref pbias 0 2.5u
xmref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib ib pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SERVO
* IN falls 1 mV for each volt that CMP stands above mid-supply. Against the comparator's gain of
* 1e5 or more, the loop puts IN within a few nanovolts of the trip point.
ven en 0 {vdd}
vref ref 0 {vdd/2}
bservo in 0 v = v(ref) - 1m * (v(cmp) - v(half))
xdut vdd 0 en in ref cmp ib cal_cmp
ccmp cmp 0 10f

.control
op
let trip_mv = (v(in) - v(ref)) * 1e3
let cmp_share = v(cmp) / v(vdd)
print trip_mv cmp_share
.endc
.end
