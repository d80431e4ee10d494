trim DAC end codes: reach referred to the INA input, with OUT held at VMID and the TIA's Rf beside the DAC
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}    $ the VMID pin
ven en 0 {vdd}
vone one 0 {vdd}

* CODE 0000000
xlow vdd 0 en 0 0 0 0 0 0 0 mid out_low trim_dac
vlow out_low mid 0

* CODE 1111111
xhigh vdd 0 en one one one one one one one mid out_high trim_dac
vhigh out_high mid 0

* RF, THE TIA'S TWO UNITS
vrf rf_in 0 0.1
xrf1 rf_in rf_mid 0 sky130_fd_pr__res_high_po w=1.41 l=20.505
xrf2 rf_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.505

.control
op
let r_f = -0.1 / i(vrf)
let low_ua = 1e6 * i(vlow)
let high_ua = 1e6 * i(vhigh)
let reach_low = -1e3 * i(vlow) * r_f
let reach_high = 1e3 * i(vhigh) * r_f
let rf_kohm = r_f / 1e3
print low_ua high_ua rf_kohm
echo "reach_mv = $&reach_low"
echo "reach_mv = $&reach_high"
.endc
.end
