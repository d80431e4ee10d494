tia_fb block bench: Rf and Cf from the admittance between IN and OUT at 100 kHz

* IN DRIVEN, OUT HELD AT MID-SUPPLY
* The current is read at OUT, so the shunt loads of both pins to VSS stay out of the figures,
* as the op-amp's loop keeps them out of the transimpedance.
vin in 0 dc {vdd/2} ac 1
vout out 0 dc {vdd/2}
xdut in out 0 tia_fb

.control
ac lin 1 100k 100k
let admittance = i(vout)
let rf_kohm = real(1 / admittance) / 1e3
let cf_pf = imag(admittance) / (2 * pi * 100k) * 1e12
print rf_kohm cf_pf
.endc

.end
