cal_cmp block bench: trip point, resolution, filter load, noise, supply current and the quiet states
.param step_from=0 step_to=0
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* BIAS
* One unit of the bias cell's PMOS mirror feeds each IB pin. The last one is held off, as the
* channel's EN holds the bias cell.
iref pbias 0 2.5u
xmref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib ib_src pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vib ib_src ib 0
xmib_off ib_off_src pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vib_off ib_off_src ib_off 0
xmib_none ib_none vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPARATOR ON
* bservo closes a loop for the first operating point alone: IN falls 1 mV for each volt that
* CMP stands above mid-supply, so one point finds the trip point and the current there, where
* the output NOR draws the most. A DC sweep took gmin stepping at every point. For every
* analysis after it, servo is 0 and IN follows vin.
.param servo=1
vcell vcell 0 {vdd}
ven en 0 {vdd}
vref ref 0 dc {vdd/2} ac 0
vin in_drive 0 dc {vdd/2 + step_from} ac 1 pulse({vdd/2 + step_from} {vdd/2 + step_to} 10u 10n 10n 1 2)
bservo in in_drive v = {servo} * (v(ref) - v(in_drive) - 1m * (v(cmp) - v(half)))
xdut vcell 0 en in ref cmp ib cal_cmp
ccmp cmp 0 10f

* EN LOW, AND EN HIGH WITH IB CARRYING NOTHING
vcell_off vcell_off 0 {vdd}
vref_quiet ref_quiet 0 {vdd/2}
vswing swing 0 dc 0.1 pulse(0.1 {vdd - 0.1} 5u 1u 1u 38u 80u)
xoff vcell_off 0 0 swing ref_quiet cmp_off ib_off cal_cmp
ccmp_off cmp_off 0 10f
vcell_none vcell_none 0 {vdd}
xnone vcell_none 0 vdd swing ref_quiet cmp_none ib_none cal_cmp
ccmp_none cmp_none 0 10f

.control
op
let value = v(vdd) - 0.1
set range_high = "$&value"

* TRIP POINT AND THE CURRENT THERE
let trip_mv = (v(in) - v(ref)) * 1e3
let idd_on_ua = (-i(vcell) + i(vib)) * 1e6
print trip_mv idd_on_ua
let value = v(in)
set trip_at = "$&value"
let value = v(in) - v(half) - 0.12m
set below = "$&value"
let value = v(in) - v(half) + 0.12m
set above = "$&value"
alterparam servo = 0
reset

* IN ACROSS OUT'S RANGE, 0.1 V TO VDD - 0.1 V
dc vin 0.1 $range_high 0.1
let cmp_in_low_v = v(cmp)[0]
let cmp_in_high_v = v(cmp)[length(v(cmp)) - 1]
let idd_range_ua = vecmax(-i(vcell) + i(vib)) * 1e6
print cmp_in_low_v cmp_in_high_v idd_range_ua

* EN LOW, AND IB OFF, OVER THE SAME RANGE
dc vswing 0.1 $range_high 0.1
let idd_off_ua = vecmax(-i(vcell_off) + i(vib_off)) * 1e6
let idd_none_ua = vecmax(-i(vcell_none)) * 1e6
let cmp_off_dc_v = vecmax(v(cmp_off))
let cmp_none_dc_v = vecmax(v(cmp_none))
print idd_off_ua idd_none_ua cmp_off_dc_v cmp_none_dc_v

* LOAD ON IN AND REF AT 1 MHZ
ac lin 1 1meg 1meg
let load_in_ff = imag(-i(vin)) / (2 * pi * 1meg) * 1e15
print load_in_ff
alter vin ac = 0
alter vref ac = 1
ac lin 1 1meg 1meg
let load_ref_ff = imag(-i(vref)) / (2 * pi * 1meg) * 1e15
print load_ref_ff
alter vref ac = 0
alter vin ac = 1

* NOISE AT THE TRIP POINT
* The preamplifier's output, referred to IN by its gain at 1 Hz, holds the filters' and the
* preamplifier's noise; what follows is divided by the preamplifier's gain.
alter vin dc = $trip_at
ac lin 1 1 1
let preamp_gain = mag(v(xdut.n1) - v(xdut.p1))
print preamp_gain
let value = preamp_gain
set preamp_gain = "$&value"
noise v(xdut.n1, xdut.p1) vin dec 20 1 100meg
let noise_uv = onoise_total / $preamp_gain * 1e6
print noise_uv

* RESOLUTION
* IN steps by 0.24 mV at 10 us, from 0.12 mV on one side of the trip point to 0.12 mV on the
* other, and CMP is read 96 us later.
alterparam step_from = $below
alterparam step_to = $above
reset
tran 0.1u 106u 0 0.2u
let cmp_high_v = v(cmp)[length(v(cmp)) - 1]
let value = cmp_high_v
set cmp_high_v = "$&value"
let late = (v(cmp) lt v(vdd) * 0.9) * time
let rise_us = (vecmax(late) - 10u) * 1e6
let cmp_off_v = vecmax(v(cmp_off))
let cmp_none_v = vecmax(v(cmp_none))
print cmp_high_v rise_us cmp_off_v cmp_none_v

alterparam step_from = $above
alterparam step_to = $below
reset
tran 0.1u 106u 0 0.2u
let cmp_low_v = v(cmp)[length(v(cmp)) - 1]
let late = (v(cmp) gt v(vdd) * 0.1) * time
let fall_us = (vecmax(late) - 10u) * 1e6
print cmp_low_v fall_us

* The worse of the two levels, as its distance from its own rail in percent of VDD
let level_error_pct = max((v(vdd)[0] - $cmp_high_v) / v(vdd)[0], cmp_low_v / v(vdd)[0]) * 100
print level_error_pct

* FILTER TIME CONSTANT
* A 10 mV step at IN; tau is the time the filtered node takes to cover 63.2% of it.
alterparam step_from = -5m
alterparam step_to = 5m
reset
tran 0.1u 60u 0 0.1u
let filtered = v(xdut.inf) - v(half)
let beyond = filtered gt -5m + 0.632 * 10m
let tau_us = (vecmin(time + (1 - beyond)) - 10u) * 1e6
print tau_us
.endc
.end
