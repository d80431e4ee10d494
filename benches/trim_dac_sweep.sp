trim DAC sweep: output current into a node held at VMID at every code, the DAC alone
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}    $ the VMID pin
vout out mid 0        $ the summing node, held at VMID by the TIA
ven en 0 {vdd}
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vdd 0 en t6 t5 t4 t3 t2 t1 t0 mid out trim_dac
.csparam supply={vdd}

.control
* The record is made before the first op, so that it lives in the const plot, and is written
* by index, because a plain let after an op makes a new vector in that op's plot.
let current = vector(128)
let code = 0
while code < 128
  alter vt6 dc = supply * (floor(code / 64) - 2 * floor(code / 128))
  alter vt5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vt4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vt0 dc = supply * (code - 2 * floor(code / 2))
  op
  let current[code] = i(vout)
  let code[0] = code + 1
end

* STEPS IN NANOAMPERES, CODE UP
setplot const
let steps = (current[1, 127] - current[0, 126]) * 1e9
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let span = (current[127] - current[0]) * 1e9
echo "step_min_na = $&step_min"
echo "step_max_na = $&step_max"
echo "span_na = $&span"
.endc
.end
