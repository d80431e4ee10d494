ina_res resistor ratios at DC

* A1 AND A2 OUTPUTS, A3 OUTPUT AND REFERENCE
* The levels are those of the INA at 0.2 V of differential output from A1 and A2,
* so N and P sit where A3 would hold them.
vo1 o1 0 {vdd/2 + 0.1}
vo2 o2 0 {vdd/2 - 0.1}
vout out 0 {vdd/2 - 0.4}
vr vr 0 {vdd/2}

* ARRAY
* N and P see only A3's gates, G1 and G2 only A1's and A2's, so they are left open.
xdut o1 g1 g2 o2 n p out vr 0 ina_res

.control
op
let r3_over_r2 = (v(n) - v(out)) / (v(o1) - v(n))
print r3_over_r2
let r3_over_r2 = (v(p) - v(vr)) / (v(o2) - v(p))
print r3_over_r2
let input_gain = (v(o1) - v(o2)) / (v(g1) - v(g2))
print input_gain
.endc

.end
