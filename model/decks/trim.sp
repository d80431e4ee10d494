model block: the trim DAC's tap voltage, its source resistance and Rt at the ends of the code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY, EN AND MID
* MID and the loaded output are held at mid-supply, where VMID and the TIA hold them in the channel.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vmid mid 0 {vdd/2}

* CODE PINS, SET BY trim_code.ngs
vtrim6 t6 0 0
vtrim5 t5 0 0
vtrim4 t4 0 0
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0

* DAC OPEN AND LOADED
* With its output open the tap carries no current, so it reads the string's own voltage.
xopen vdd 0 en t6 t5 t4 t3 t2 t1 t0 mid open_out trim_dac
xload vdd 0 en t6 t5 t4 t3 t2 t1 t0 mid load_out trim_dac
vload load_out mid 0

.control
let trim_supply = @vsup[dc]

let trim_code = 0
source $ROOT/benches/trim_code.ngs
op
let low_vmid = v(mid)
let low_tap_open = v(xopen.tap)
let low_tap_loaded = v(xload.tap)
let low_current = i(vload)
print low_vmid low_tap_open low_tap_loaded low_current

let trim_code = 64
source $ROOT/benches/trim_code.ngs
op
let middle_tap_open = v(xopen.tap)
let middle_current = i(vload)
print middle_tap_open middle_current

let trim_code = 127
source $ROOT/benches/trim_code.ngs
op
let high_vmid = v(mid)
let high_tap_open = v(xopen.tap)
let high_tap_loaded = v(xload.tap)
let high_current = i(vload)
print high_vmid high_tap_open high_tap_loaded high_current
.endc
.end
