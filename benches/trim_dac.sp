trim DAC block bench: tree and EN switch against Rt with the tap at mid-supply, and the string's current
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}    $ the VMID pin
vout out 0 {vdd/2 - 0.1}    $ the summing node, held 0.1 V below the tap so that Rt carries about 80 nA
ven en 0 {vdd}
vt6 t6 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* CODE 1000000, TAP ON MID
xdut vdd 0 en t6 t5 t4 t3 t2 t1 t0 mid out trim_dac

.control
op
let i_out = i(vout)
let r_tree = (v(mid) - v(xdut.tap)) / i_out
let r_t = (v(xdut.tap) - v(out)) / i_out
let i_string = -i(vsup)
let r_en_low = v(xdut.s0) / i_string
let r_en_high = (v(vdd) - v(xdut.s128)) / i_string
let series_pct = 100 * (r_tree + max(r_en_low, r_en_high)) / r_t
let r_tree_kohm = r_tree / 1e3
let r_en_kohm = max(r_en_low, r_en_high) / 1e3
let r_t_mohm = r_t / 1e6
let string_ua = i_string * 1e6
print series_pct r_tree_kohm r_en_kohm r_t_mohm string_ua
.endc
.end
