bias block bench: every output into an op-amp's IB pin, output currents and the cell's own current, then EN low and high again
.param tfall=20u
.param tlow=400u
.param tafter=180u
.csparam vlevel={vdd}
.csparam tfall={tfall}
.csparam trise={tfall + tlow}
.csparam tstop={tfall + tlow + tafter}
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcell vdd vdd_bias 0    $ ammeter in the bias cell's supply

* BIAS
xbias vdd_bias 0 en ib0 ib1 ib2 ib3 ib4 ib5 bias
ven en_drv 0 {vdd}
ren en_drv en 1k    $ EN from a driver with 1 kohm of output resistance
cw_ib0 ib0 0 20f    $ wire
cw_ib1 ib1 0 20f    $ wire
cw_ib2 ib2 0 20f    $ wire
cw_ib3 ib3 0 20f    $ wire
cw_ib4 ib4 0 20f    $ wire

* LOADS, ONE OP-AMP ON EACH OUTPUT, AS FOLLOWERS AT VDD/2
vmid mid 0 {vdd/2}
xa0 vdd 0 mid out0 out0 ib0 opamp
xa1 vdd 0 mid out1 out1 ib1 opamp
xa2 vdd 0 mid out2 out2 ib2 opamp
xa3 vdd 0 mid out3 out3 ib3 opamp
xa4 vdd 0 mid out4 out4 ib4 opamp
vib5 ib5 0 {vdd/2}    $ the comparator's bias input, about mid-supply

* REFERENCE READ FROM NETS
ereference reference 0 xbias.source 0 1
vreference reference reference_body 0
xreference reference_body 0 0 sky130_fd_pr__res_high_po w=1.41 l=107

.control
op
let ib0 = @m.xbias.xmout0.msky130_fd_pr__pfet_01v8_lvt[id]
let ib1 = @m.xbias.xmout1.msky130_fd_pr__pfet_01v8_lvt[id]
let ib2 = @m.xbias.xmout2.msky130_fd_pr__pfet_01v8_lvt[id]
let ib3 = @m.xbias.xmout3.msky130_fd_pr__pfet_01v8_lvt[id]
let ib4 = @m.xbias.xmout4.msky130_fd_pr__pfet_01v8_lvt[id]
let icell = i(vcell)
wrdata bias.dat ib0 ib1 ib2 ib3 ib4 icell
* IB0's current from nets, four units against XMP4's two
let guard_iref = 2 * i(vreference)
wrdata guards.dat guard_iref

* EN LOW FOR 400 US, THEN HIGH
* Gear integration, because the trapezoidal rule leaves the 1 ohm supply node ringing after a fast edge.
let fall_end = tfall + 10n
let rise_end = trise + 10n
alter @ven[pwl] = [ 0 $&vlevel $&tfall $&vlevel $&fall_end 0 $&trise 0 $&rise_end $&vlevel ]
option method=gear
tran 100n $&tstop 0 500n
let icell = i(vcell)
let iref = 2 * i(vreference)
let en = v(en)
wrdata bias_en.dat icell iref en
.endc
.end
