model block: Rf and Cf from their admittance, the array's units at DC, the VMID divider's noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* TIA FEEDBACK
* Both ends sit at mid-supply as in the channel, OUT at AC ground, so i(vfb_out) is the feedback admittance.
xfb fb_in fb_out 0 tia_fb
vfb_in fb_in 0 dc {vdd/2} ac 1
vfb_out fb_out 0 dc {vdd/2}
* and driven from OUT, for the capacitance that OUT carries to VSS
xfb_rev rev_in rev_out 0 tia_fb
vrev_in rev_in 0 dc {vdd/2}
vrev_out rev_out 0 dc {vdd/2} ac 1

* RESISTOR ARRAY
* Every node is held a few mV apart around mid-supply, so each unit carries a current of its own.
xres o1 g1 g2 o2 n p out vr 0 ina_res
vo1 o1 0 {vdd/2 + 0.020}
vg1 g1 0 {vdd/2 + 0.008}
vg2 g2 0 {vdd/2 - 0.008}
vo2 o2 0 {vdd/2 - 0.020}
vn n 0 {vdd/2 + 0.006}
vp p 0 {vdd/2 - 0.006}
vout out 0 {vdd/2 + 0.014}
vvr vr 0 {vdd/2}

* VMID DIVIDER
xdiv div_vdd 0 div_en mid vmid_div
vdiv div_vdd 0 dc {vdd} ac 0
vdiv_en div_en 0 {vdd}

.control
op
let array_v_o1 = v(o1)
let array_v_g1 = v(g1)
let array_v_g2 = v(g2)
let array_v_o2 = v(o2)
let array_v_n = v(n)
let array_v_p = v(p)
let array_v_out = v(out)
let array_v_vr = v(vr)
let array_i_o1 = -i(vo1)
let array_i_g1 = -i(vg1)
let array_i_g2 = -i(vg2)
let array_i_o2 = -i(vo2)
let array_i_n = -i(vn)
let array_i_p = -i(vp)
let array_i_out = -i(vout)
let array_i_vr = -i(vvr)
print array_v_o1 array_v_g1 array_v_g2 array_v_o2 array_v_n array_v_p array_v_out array_v_vr
print array_i_o1 array_i_g1 array_i_g2 array_i_o2 array_i_n array_i_p array_i_out array_i_vr

ac dec 10 1k 10meg
let y_fb = i(vfb_out)
let y_in = -i(vfb_in)
let y_out = -i(vrev_out)
wrdata feedback.dat y_fb y_in y_out

noise v(mid) vdiv dec 10 10k 1meg
setplot noise1
wrdata divider_noise.dat onoise_spectrum
.endc
.end
