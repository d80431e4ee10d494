pulldown block bench: each switch's leakage and capacitance with EN high, its resistance with EN low
vsup vdd 0 {vdd}
ven en 0 {vdd}

* EN HIGH, PINS AT MID-SUPPLY AND AT VDD - 0.2 V
xmid vdd 0 en out vmid tia pulldown
vout out 0 dc {vdd/2} ac 1
vvmid vmid 0 dc {vdd/2}
vtia tia 0 dc {vdd/2}
xhigh vdd 0 en out_high vmid_high tia_high pulldown
vout_high out_high 0 {vdd - 0.2}
vvmid_high vmid_high 0 {vdd - 0.2}
vtia_high tia_high 0 {vdd - 0.2}

* EN LOW, 10 UA INTO EACH PIN
xlow vdd 0 0 out_low vmid_low tia_low pulldown
iout 0 out_low 10u
ivmid 0 vmid_low 10u
itia 0 tia_low 10u

.control
op
let leak_mid_na = max(max(-i(vout), -i(vvmid)), -i(vtia)) * 1e9
let leak_high_na = max(max(-i(vout_high), -i(vvmid_high)), -i(vtia_high)) * 1e9
let ron_kohm = max(max(v(out_low), v(vmid_low)), v(tia_low)) / 10u / 1e3
print leak_mid_na leak_high_na ron_kohm
ac lin 1 1meg 1meg
let cap_out_ff = imag(-i(vout)) / (2 * pi * 1meg) * 1e15
print cap_out_ff
.endc
.end
