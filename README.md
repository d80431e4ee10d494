# tatami-readout

The readout channel of a MEMS timing and sensing chip, at transistor level on SKY130. A
transimpedance amplifier and a three-op-amp instrumentation amplifier turn a resonator's
motional current into a voltage with 100 kohm of transimpedance and at least 1 MHz of
bandwidth into 10 pF, from 1.62 V to 1.98 V and from -40 C to 125 C.

```
 drive ─┬─ Rm ─ Lm ─ Cm ─┐                      resonator (bench model)
        └────── Cft ─────┤ IIN
                         ▼
 VMID ──► TIA: A0, Rf 10k ‖ Cf ── TIA_OUT ──► INM ┐
                                                  ├─ INA: A1, A2 (x5), A3 (x2) ──► OUT, 10 pF
 REF (antiphase drive via Cref, biased from VMID) ► INP ┘        ▲ VR
 VMID buffer: divider, A4 ───────────────────────────────────────┴──► VMID pin
 bias: beta multiplier, start-up ── IB0..IB4 ──► A0 .. A4
```

OUT - VMID = 10 (V(REF) - V(TIA_OUT)), which is +100 kohm times the current into IIN.
VMID is one signal ground. The same buffer sets the TIA's non-inverting input, biases REF,
drives the difference stage's reference pin and is the level OUT is read against, so its
offset, drift and noise drop out of the output. All five op-amps are one cell: an
nfet_01v8_lvt folded-cascode input stage and a Miller-compensated class-A output stage,
biased from one IB pin.

## Results

Schematic figures from `signoff run signoff/channel.toml` on 2026-12-24, at the corners
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V,
125 C, res and cap low). Rows with temperatures run every corner at -40, 27 and 125 C.
Nothing is drawn yet, so no figure comes from an extracted layout.

| row | limit | tt, 27 C | worst | worst at | status |
|---|---|---|---|---|---|
| transimpedance | 75 to 125 kohm | 99.9 | 119.2 / 83.6 | ss_cold 125 C / ff_hot -40 C | met |
| bandwidth | >= 1 MHz | 2.32 | 1.61 | ss_cold -40 C | met |
| function_typical | 75 to 125 kohm | 99.9 | 99.9 | tt | met |
| function_corners | 75 to 125 kohm | 99.9 | 119.3 / 83.6 | ss_cold 125 C / ff_hot -40 C | met |
| offset, \|mean\| + 3 sigma, 30 samples | <= 15 mV | 3.59 | 3.59 | tt | met |
| cmrr, 20 samples a corner | >= 60 dB | 70.6 | 70.4 | ff_hot | met |
| noise at 125 C | <= 4 pA/rtHz | 2.43 | 2.54 | ff_hot | met |
| supply_current | <= 1.4 mA | 1.06 | 1.06 | tt | met |
| pm_tia | >= 55 deg | 105.7 | 102.1 | ff_hot -40 C | met |
| pm_ina_a1 | >= 55 deg | 68.0 | 66.9 | ff_hot -40 C | met |
| pm_ina_a2 | >= 55 deg | 68.0 | 66.9 | ff_hot -40 C | met |
| pm_ina_a3 | >= 55 deg | 81.1 | 71.1 | ff_hot 125 C | met |
| pm_vmid | >= 55 deg | 68.0 | 65.0 | tt -40 C | met |
| startup | >= 3 uA | 10.1 | 6.46 | ss_cold -40 C | met |
| model_agreement | within 5% | | | | pending, no model yet |
| drift (stretch), 30 samples | within 20 uV/C | 1.64 | 1.64 | tt | met |
| thd (stretch, model) | <= -50 dB | | | | pending, no model yet |
| resonance_error (stretch, model) | reported | | | | pending, no model yet |

The phase-margin rows hold more than one loop. pm_ina_a1 and pm_ina_a2 are the smallest of
each op-amp probed alone and of A1 and A2 probed together in common and differential mode.
pm_vmid is the smaller of A4 with and without 10 pF on the VMID pin. The project also holds
every loop to 60 deg as a goal of its own. Everything still open is listed in
signoff/pending, which CI prints.

## Running it

`make typical` runs the channel's main benches at the typical corner and prints their
figures. `make test` runs the tests of the project's measurement code. `make signoff`
runs the whole sign-off, as CI does.

The benches are plain ngspice decks in benches/, around the cells in cells/. Each one
writes its vectors, and benches/measure.py turns them into figures. Every bench prints the
reference current, V(VMID) - VDD/2 and V(TIA_OUT) - V(VMID) beside its figures and voids
its run when the current is below 1 uA or either voltage is off by more than 50 mV.

## Tools

- `signoff`, the sign-off command that this project needs. It runs the benches at every
  corner and mismatch sample and holds each figure to the specification. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is listed in signoff/pending.
- ngspice 45 and the SKY130 kit (sky130A under PDK_ROOT).
- Python 3 with numpy and pytest.

CI (`bash .ci/run`) installs what it uses, runs `make test`, prints signoff/pending and
then runs `signoff run` on each configuration in signoff/, so that the verdict comes last.

CI took 55 s of wall time on 8 cores in a clean clone on 2026-12-24, 44 s of it in
`signoff run`, against the 30 minutes that CI aims at.
