vmid_div block bench: MID against VDD/2, and the share of it that the EN switches cause
vsup vdd 0 {vdd}
ven en 0 {vdd}
xdiv vdd 0 en mid vmid_div

.control
op
* The halves are equal units, so the switches alone move MID by half the difference of their drops.
let mid_err_mv = (v(mid) - v(vdd) / 2) * 1e3
let switch_err_mv = (v(xdiv.bottom) - (v(vdd) - v(xdiv.top))) / 2 * 1e3
let divider_ua = -i(vsup) * 1e6
print mid_err_mv switch_err_mv divider_ua
.endc
.end
