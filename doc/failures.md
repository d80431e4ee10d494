# Design failures

Each note says what failed, the cause and the fix. Runs are schematic simulations.

## Circuits

### Bias reference stuck low at ss_cold
- **Failed:** the first beta multiplier used pfet_01v8 for its mirror. At ss, 1.62 V and
  -40 C it settled in a low-current state with the start-up device still on.
- **Cause:** a pfet_01v8 diode needs about 1.28 V there, which leaves the NMOS side and
  the resistor no headroom at 1.62 V.
- **Fix:** the mirror and the five outputs are pfet_01v8_lvt. The startup row now reads
  6.46 uA at ss_cold and -40 C, the lowest of every corner and temperature.

### Input op-amps at 36 deg of phase margin
- **Failed:** the first op-amp cut, with the Miller nulling resistor near 1/gm of the
  output device, gave A1 36 deg in its follower loop through R1.
- **Cause:** the cascoded mirror's pole-zero pair and the load capacitance sat near the
  crossover, and a nulling resistor of 1/gm only cancels the right-half-plane zero.
- **Fix:** Rz raised to about 5 kohm, which puts a left-half-plane zero near 20 MHz. A1
  and A2 now hold 66.9 deg in their common-mode loop at the worst corner.

### Bias current over its budget when hot
- **Failed:** the architecture gives the bias cell 70 uA with its outputs. The block run
  read 55.4 uA at tt, 27 C, but 72.5 uA at tt, 125 C, 73.3 uA at ff_hot, 27 C, and 99.7 uA
  at ff_hot, 125 C.
- **Cause:** a constant-gm reference runs a current of 1/(mu Cox R^2), which rises when
  mobility and the resistor fall. At ff_hot and 125 C the outputs alone draw 81.6 uA.
- **Fix:** none yet. The specification bounds supply current at tt only, where the
  channel draws 1.06 mA against 1.4 mA. The budget miss is listed in signoff/pending.

## Benches

### Resonator parameters did not evaluate
- **Failed:** every run stopped with "Undefined parameter [pi]".
- **Cause:** ngspice's HSPICE-compatible parameter parser has no pi.
- **Fix:** the resonator takes w0 = 2 pi 100 kHz as a number.

### Loop probe read the wrong node
- **Failed:** the loops bench stopped with "no such vector vb" for A3 and A4.
- **Cause:** OUT and VMID are ports of the probed copy, so their top-level names carry no
  instance prefix.
- **Fix:** the deck gives each probe's load net by its full name.

### Reference guard of the wrong device and sign
- **Failed:** the guards read the reference current from a pfet_01v8 vector with a minus
  sign, which would have voided every run.
- **Cause:** the bias outputs are lvt, and ngspice reports a sourcing PMOS's drain current
  as positive.
- **Fix:** the guard reads @m.xdut.xbias.xmout0.msky130_fd_pr__pfet_01v8_lvt[id] as it is.
