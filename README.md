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
 bias: beta multiplier, start-up ── IB0..IB5 ──► A0 .. A4, cal_cmp
 OUT, VMID ── 16 us filters ── cal_cmp ──► CMP ──► trim_sar ──► TRIM6..0, busy ──► CAL_EN
```

## Quick start

```
make typical    # build every layout, extraction and the logic, then run the main benches at tt
make test       # the tests of the project's own code
```

Both install the Python packages they import on their first run. Everything else is under
Running it below.

OUT - VMID = 10 (V(REF) - V(TIA_OUT)), which is +100 kohm times the current into IIN.
VMID is one signal ground. The same buffer sets the TIA's non-inverting input, biases REF,
drives the difference stage's reference pin and is the level OUT is read against, so its
offset, drift and noise drop out of the output. All five op-amps are one cell: an
nfet_01v8_lvt folded-cascode input stage and a Miller-compensated class-A output stage,
biased from one IB pin.

Two modes sit beside the signal path. A seven-bit offset trim (trim_dac) injects a current
into IIN from a res_high_po string across the supply, whose middle node is tied to VMID,
through a tree of lvt transmission gates and Rt, so the correction at the INA input is
Rf (Vtap - VMID)/Rt. EN low powers the channel down: the beta multiplier, the VMID divider and
the trim string are switched off, and a pull-down cell holds OUT, VMID and TIA_OUT at VSS.

The whole channel is drawn: a top cell (layout/channel.py) places every leaf and joins their
pins with straps listed net by net, and `make layout` writes its GDS and LEF (build/gds,
build/lef), which are built from source and never committed.

## Pins

| pin | direction | range | note | metal, edge |
|---|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | single supply, VSS = 0 | met5 rings round the cell, VSS outside |
| IIN | input | virtual ground at VMID | linear to 4 uA peak, source up to 3 pF | met4, left edge |
| REF | input | VMID within 2 mV DC, 5 mV peak AC | gate of A2, biased from the VMID pin | met4, left edge |
| OUT | output | VMID +- 0.56 V at 1.62 V | 10 pF load, read against VMID | met4, left edge |
| VMID | output | VDD/2 +- 2% | 2 uA AC load at most | met4, left edge |
| EN | input, CMOS | VSS or VDD | high: on; low: every current off, OUT, VMID and TIA_OUT at VSS | met4, left edge |
| TRIM6 .. TRIM0 | input, CMOS | VSS or VDD | offset-binary trim code, 1000000 is no correction | met4, left edge |
| CAL_EN | input, CMOS | VSS or VDD | high: comparator on, for a calibration; trim_sar's busy drives it | met4, left edge |
| CMP | output, CMOS | VSS or VDD | high when the filtered OUT is above the filtered VMID; low with CAL_EN or EN low | met4, left edge |

The signal pins are the first 6 um of their routing tracks at the left edge, 0.5 um wide,
from the top: CMP, CAL_EN, REF, VMID, OUT, IIN (between two VSS shields), EN, TRIM6 .. TRIM0.
The LEF gives each pin there with its direction and obstructs everything else below met5.
Its SIZE is the layout's bounding box, and its ORIGIN moves that box's lower-left corner, not
the GDS origin, to the placement point, so the box holds every shape.

EN, TRIM and CAL_EN are gates with no DC current. EN and CAL_EN read low below 0.3 VDD and
high above 0.7 VDD. TRIM6..TRIM0 must be driven to the rails: each drives one side of its tree
level's transmission gates directly, so a level between the rails leaves a deselected switch
partly on and moves the correction. Every bench ties EN high, CAL_EN low and the code to
1000000 through a 1 kohm driver (benches/mode_pins.spice) unless it tests a mode.

The calibration logic, trim_sar, is a block of its own beside the channel (rtl/trim_sar.sv,
hardened on sky130_fd_sc_hd by the kit's OpenROAD flow, flow/trim_sar.sh). It takes the
channel's CMP and drives TRIM6..TRIM0 and CAL_EN:

| port | direction | note |
|---|---|---|
| clk | input | 1 MHz in use; timed at 10 MHz |
| rst_n | input | low: trim = trim_load, busy and done low |
| en | input | the channel's EN; low aborts a run |
| osc | input | oscillator mode; high aborts a run, and cal is ignored while it is high |
| cal | input | a rising edge with en high and osc low starts a run |
| cmp | input | the channel's CMP |
| trim_load[6:0] | input | the code loaded at reset, from the chip's TRIM pins |
| trim[6:0] | output | to TRIM6..TRIM0 |
| busy | output | to CAL_EN |
| done | output | high after a finished run, until reset or the next run |

A run sets 1000000, waits 192 clock cycles, then for each bit from TRIM6 down sets it, waits
96 cycles and keeps it if CMP is low. At 1 MHz a run takes 864 us. en, osc, cal and cmp each
pass two flip-flops. An aborted run restores the code held before it and leaves done low.

## Results

Figures from `signoff run signoff/channel.toml` in CI on 2026-12-25, at the corners tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and
cap low). Rows with temperatures run every corner at -40, 27 and 125 C. Every leaf is drawn and
simulated as extracted: the op-amp (all five instances), the INA's resistor array, the bias
cell, Rf with Cf, the VMID divider, the trim DAC, the pull-down cell and the comparator. The op-amp's and the
DAC's extractions come with their parallel fingers merged (Design failures, No operating point with the drawn op-amp). The
wiring between the leaves is the channel's schematic with the wire loads that the top cell's
extraction gives. The offset and drift rows therefore run on the extracted cells too, which
is stricter than the schematic that the specification names for them.

| row | limit | tt, 27 C | worst | worst at | status |
|---|---|---|---|---|---|
| transimpedance | 75 to 125 kohm | 99.9 | 119.3 / 83.6 | ss_cold 125 C / ff_hot -40 C | met |
| bandwidth | >= 1 MHz | 2.53 | 1.78 | ss_cold -40 C | met |
| function_typical | 75 to 125 kohm | 99.9 | 99.9 | tt | met |
| function_corners | 75 to 125 kohm | 99.9 | 119.3 / 83.6 | ss_cold 125 C / ff_hot -40 C | met |
| offset, \|mean\| + 3 sigma, 30 samples | <= 15 mV | 4.96 | 4.96 | tt | met |
| cmrr, 20 samples a corner | >= 60 dB | 65.9 | 63.4 | ss_cold | met |
| noise at 125 C | <= 4 pA/rtHz | 2.96 | 3.01 | ff_hot | met |
| supply_current | <= 1.4 mA | 1.10 | 1.10 | tt | met |
| pm_tia | >= 55 deg | 109.9 | 102.9 | ss_cold -40 C | met |
| pm_ina_a1 | >= 55 deg | 69.3 | 60.6 | ff_hot 125 C | met |
| pm_ina_a2 | >= 55 deg | 69.3 | 60.6 | ff_hot 125 C | met |
| pm_ina_a3 | >= 55 deg | 88.0 | 82.1 | ff_hot 125 C | met |
| pm_vmid | >= 55 deg | 68.8 | 64.0 | ff_hot -40 C | met |
| startup, supply ramps and an EN edge | >= 3 uA | 9.99 | 6.25 | ss_cold -40 C | met |
| startup_supply (project row) | <= 1.35 V | 0.90 | 1.24 | ss_cold -40 C | met |
| function_phase (project row), each corner's temperature | within 10 deg | -3.42 | -4.80 | ss_cold -40 C | met |
| model_agreement | within 5% | -0.04 | -0.05 | ss_cold | met |
| drift (stretch), 30 samples | within 20 uV/C | 1.64 | 1.64 | tt | met |
| thd (stretch, model) | <= -50 dB | -65.7 | -54.0 | ss_cold | met |
| resonance_error (stretch, model) | reported | -3.10 ppm | -4.35 ppm | ss_cold | reported |

The project's own rows for the trim, the calibration and the power-down, from the same run:

| row | limit | tt, 27 C | worst | worst at | status |
|---|---|---|---|---|---|
| trim_range_low, 1.62 V | <= -6 mV | -6.46 | -6.40 | ff_hot 125 C | met |
| trim_range_high, 1.62 V | >= 6 mV | 6.33 | 6.25 | ff_hot 125 C | met |
| trim_step, 1.98 V, every code | <= 0.14 mV | 0.136 | 0.137 | ss_cold -40 C | met |
| trim_monotonic, 1.98 V, every code | > 0 mV | 0.118 | 0.099 | ff_hot 125 C | met |
| trim_monotonic_low_supply, 1.62 V, 125 C | > 0 mV | 0.094 (125 C) | 0.076 | ff_hot | met |
| trim_sweep_check, 1.98 V | <= 0.1 step | 0.0016 | 0.011 | ss_cold | met |
| trim_sweep_check_low_supply, 1.62 V, 125 C | <= 0.1 step | | 0.024 | ss_cold | met |
| trim_dac_monotonic, the DAC alone, 1.62 V, 125 C | > 0 nA | 8.82 (125 C) | 8.14 | ss_cold | met |
| trim_residual, 30 samples | within 0.2 mV | 0.146 | 0.146 | tt | met |
| trim_residual_cold, -40 C | within 0.6 mV | 0.263 | 0.263 | tt | met |
| trim_residual_hot, 125 C | within 0.6 mV | 0.188 | 0.188 | tt | met |
| trim_residual_vdd_low, 1.62 V | within 0.6 mV | 0.605 | 0.605 | tt | missed, listed |
| trim_residual_vdd_high, 1.98 V | within 0.6 mV | 0.532 | 0.532 | tt | met |
| trim_drift, 30 samples | within 5 uV/C | 1.59 | 1.59 | tt | met |
| noise_trim, 125 C, codes 0, 64, 127 | <= 3.23 pA/rtHz | 2.96 | 3.01 | ff_hot, 1111111 | met |
| psrr_trim_tt, 100 kHz, 1000000 | <= -31.2 dB | -31.9 | -31.9 | tt | met |
| psrr_trim_ss_cold | <= -32.8 dB | | -33.4 | ss_cold | met |
| psrr_trim_ff_hot | <= -29.9 dB | | -30.8 | ff_hot | met |
| powerdown_supply_typical, EN low | <= 1 uA | 0.077 | 0.077 | tt | met |
| powerdown_supply, EN low | <= 20 uA | 0.077 | 4.21 | ff_hot 125 C | met |
| wake_up | <= 50 us | 10.4 | 12.0 | ss_cold 125 C | met |
| cal_offset, the comparator's trip point, 30 samples a corner | within 0.83 mV | 0.571 | 0.624 | ff_hot | met |
| cal_noise, at the comparator's input | <= 40 uV | 27.8 | 35.2 | ff_hot | met |
| cal_resolution, CMP 96 us after IN steps from 0.12 mV on the other side of the trip point to 0.12 mV past it | within 10% of VDD | 3.0e-7 | 4.6e-6 | ff_hot | met |
| cal_current, EN high, at the trip point | <= 20 uA | 16.2 | 16.2 | tt | met |
| cal_residual, calibrated on chip, 10 samples | within 0.3 mV | 0.155 | 0.155 | tt | met |
| cal_time, cal to done, every sample | <= 1000 us | 867.5 | 867.5 | tt | met |

The whole channel extracted as one cell, top cell and every leaf with its wiring, from
`signoff run signoff/channel_drawn.toml` in CI on 2026-12-25:

| row | limit | tt, 27 C | worst | worst at | status |
|---|---|---|---|---|---|
| transimpedance | 75 to 125 kohm | 99.9 | 119.3 / 83.6 | ss_cold 125 C / ff_hot -40 C | met |
| bandwidth | >= 1 MHz | 2.54 | 1.81 | ss_cold -40 C | met |
| iin_wiring, the top cell's own | <= 50 fF | 34.0 | 34.0 | one figure | met |
| ina_inputs_wiring, TIA_OUT less REF | <= 10 fF | 6.5 (72.1 and 65.6) | 6.5 | one figure | met |
| out_wiring (stretch) | reported | 116.7 fF | | | reported |
| area (goal) | <= 0.16 mm^2 | 0.245 | | | missed, listed |

The wiring rows come from Magic's capacitance on each net of the whole channel less what the
leaves' own extractions put on the same pins (layout/wiring.py), so they are the top cell's
straps and what those straps couple to. The channel's estimated wire loads in cells/ carry
these figures.

The trim residuals are |mean| + 3 sigma over 30 mismatch samples, each trimmed at tt, 27 C and
1.8 V by seven successive approximations on the sign of V(OUT) - V(VMID) from operating points
and then moved in temperature or supply with the same code. The residual rows at 1.62 V and
1.98 V are the tightest, because a 10% supply change moves the correction by 10%. The
supply-rejection rows hold each corner within 1 dB of its figure before the DAC
(-32.2, -33.8 and -30.9 dB). The whole transfer is swept in one transient, each code held
2 us and read at the end of its step, and six operating points check the sweep
(trim_sweep_check, in average steps). A sweep costs 90 s to 110 s of CPU, so the step rows
run at each corner's own temperature; an earlier run of the same circuit at all three
temperatures read the largest step between 0.134 and 0.137 mV and the smallest at 0.093 mV
or more (doc/crossings.md). trim_dac_monotonic sweeps the DAC alone, into a node held at VMID,
at 1.62 V and 125 C.

The calibration rows come from the cal bench: the transistor channel with cal_cmp, and
trim_sar compiled by Icarus and run inside ngspice through d_cosim, with a 1 MHz clock and the
resonator at rest. EN rises at 5 us and cal at 70 us, and the residual is V(OUT) - V(VMID)
over 10, averaged over 40 us from 10 us after done. The comparator's own rows run its block
bench on its extraction, which feeds IB from a fixed 2.5 uA at every corner, while IB5 follows
the bias cell's current in the channel; cal_offset's trip point comes from one operating point
with IN held by a servo, under 30 samples at each corner.

The phase-margin rows hold more than one loop. pm_ina_a1 and pm_ina_a2 are the smallest of
each op-amp probed alone and of A1 and A2 probed together in common and differential mode.
pm_vmid is the smaller of A4 with and without 10 pF on the VMID pin. The project also holds
every loop to 60 deg as a goal of its own. startup_supply is the project's own row: the
supply at which the reference reaches half its current on a 1 ms ramp, and function_phase
holds the sign of the transimpedance. Everything still open is listed in signoff/pending, which
CI prints, with the part of the plan that is not built yet (the sustaining loop). Every row of
the specification is met. One project row is missed: trim_residual_vdd_low reads 0.605 mV
against 0.6 mV, because the correction is a fixed fraction of VDD and the mismatch draw with
the comparator's devices moved it from 0.594 mV (Design failures, The trim residual at 1.62 V
over its limit with the comparator in the draw). Three budgets of the plan are missed and stay
listed with their recorded attempts (Design failures): the op-amp's input noise, 13.1 and
14.8 nV/rtHz at tt and ss_cold, 125 C, against 12, and the mirror's gm/Id of 12.1 against the
8 that the offset budget asks of the loads, while the channel's noise and offset budgets that
they serve are met, and the whole channel's area, 0.245 mm^2 against 0.16 mm^2. Magic's DRC
of the whole channel crashes now and then, which a 'tool:' row covers. The datasheet (doc/datasheet.md) gives every figure at every
corner, with the supply rejection, the swing and the model beside the transistors.

## Model

`python3 -m model` is the channel's model, run by signoff as the command bench `model` at each
corner. It simulates its blocks there through the run's own header and netlist: the op-amp's
open-loop gain, output impedance and input noise, Rf and Cf from tia_fb's admittance, the
array's seven resistors from DC, the VMID divider's noise and 32 op-amp followers under the
kit's mismatch with a fixed seed. It fits A(s) as a rational function and builds
Zt(s) = Rf/(1 + s Rf Cf) T0(s) G12 T12(s) G3 T3(s), each T = L/(1 + L), with each op-amp
taken as a Norton source into its own load. From it come the bandwidth, the noise by source,
the offset, THD (each op-amp's input error from the transistor channel's DC transfer, as a
distortion current through the op-amp's output impedance over 1 + L) and the resonance
sweep at Q = 10,000 with the feedthrough and its REF replica. The same command simulates the
transistor channel at 100 kHz, and model_agreement is the in-phase part of the model's
relative error, so a channel of the wrong sign reads -200%. One module for each part is in
model/, with its block decks in model/decks/.

The model also gives the trim's transfer, Rf (Vtap - VMID)/(Rt + Rsource), with Rt and the
string's source resistance from a block run of trim_dac at the corner, and prints its range and
step beside the transistor channel's range at the same corner (-7.19 and +7.04 mV against
-7.18 and +7.03 mV at tt, 1.8 V).

Each drawn leaf is signed off alone, on its extracted netlist at the same three corners and
temperatures, by a configuration of its own in signoff/, and the whole channel by
signoff/channel_drawn.toml.

| cell | area | configuration and row | worst |
|---|---|---|---|
| opamp | 11434 um^2 (76.5 um x 149.5 um) | opamp.toml, open-loop gain at DC >= 80 dB into 10 kohm and 10 pF | 81.3 dB, ss_cold 125 C |
| ina_res | 8707 um^2 (84.3 um x 103.3 um) | ina_res.toml, R3/R2 and 1 + 2 R1/Rg within 0.5% | 2.000 and 5.000 |
| bias | 6960 um^2 (127.9 um x 54.4 um) | opamp.toml, drawn with its EN devices so that the op-amp's bench runs on drawn cells only | |
| tia_fb | 1737 um^2 (28.1 um x 61.9 um) | tia_fb.toml, Rf at 100 kHz with Cf, 8.2 to 12.0 kohm | 11.95 kohm, ss_cold 125 C; 8.37 kohm, ff_hot -40 C |
| vmid_div | 16300 um^2 (130.4 um x 125.0 um) | vmid_div.toml, MID - VDD/2 within 0.5 mV | +0.231 mV, ss_cold 125 C |
| trim_dac | 29451 um^2 (222.9 um x 132.1 um) | trim_dac.toml, Rf I(OUT) at 0000000 and 1111111 at 1.62 V, 6.0 to 7.3 mV each way | 6.27 mV, ff_hot 125 C |
| pulldown | 260 um^2 (16.1 um x 16.1 um) | pulldown.toml, each switch's leakage with EN high at most 1 nA | 0.044 nA, ff_hot 125 C |
| cal_cmp | 26479 um^2 (180.8 um x 146.5 um) | cal_cmp.toml, CMP 96 us after IN steps from 0.12 mV on the other side of the trip point to 0.12 mV past it, within 10% of its rail | 5.9e-6 % of VDD, ss_cold 125 C |
| channel | 245298 um^2 (719.1 um x 341.1 um) | channel_drawn.toml, see the table above | |
| trim_sar | 8100 um^2 die (90 um x 90 um), 2536 um^2 of cells | trim_sar.toml, the testbench and the OpenROAD flow, see Calibration | |

The channel's benches simulate every leaf extracted. Every bench reads the reference from the
bias cell's labelled net at the top of its resistor, through a replica of that resistor at the
run's corner (benches/reference.spice), because an extraction renumbers the cell's devices; on
the whole channel's extraction signoff names that net xbias_source. Layout plots are in doc/
(channel_layout.png and one for each leaf). trim_sar's GDS and LEF are built by its flow under
build/trim_sar/flow, never committed. Crossings, overload, the tail's margin at the
lowest input and mismatch at the extremes are run outside CI and recorded in doc/crossings.md.

## Running it

`make typical` builds every layout, the channel's LEF, the extractions and the compiled logic, then runs the channel's main
benches at the typical corner and prints their figures. `make test` runs the tests of the
project's own code, trim_sar's testbench on the RTL among them. Both install what they import (numpy and pytest for Python 3, klayout
for $PYTHON_EXE) on their first run. `make signoff` runs every configuration in signoff/, as
CI does. `make crossings`, `make overload` and `make mismatch` are the longer runs outside
CI, and `make plots` redraws the layout PNGs. `make crossings` also runs the power-down and
the block benches of vmid_div, pulldown and trim_dac, `make trim_dac` records the trim tree's
series resistance at ss_cold, and `make mismatch` runs the trim and the calibration under mismatch at ss_cold and
ff_hot. `make logic_bench` runs trim_sar's testbench on the RTL and on the flow's synthesis,
and `make flow` runs the OpenROAD flow and prints its slack, violations and area. `make thd` and `make resonance` run the datasheet's benches on the extracted core,
which no row uses, and `make swing` the output swing on the schematic. `make datasheet` then draws the datasheet's plots from the last whole
run of signoff/channel.toml and from those runs (doc/plots.py, with matplotlib).

The benches are plain ngspice decks in benches/, around the cells in cells/. Each one
writes its vectors, and benches/measure.py turns them into figures with the modules beside it
(reading.py, small_signal.py, large_signal.py, block_benches.py, modes.py, calibration.py). The trim search
is a command bench, benches/trim.py, which runs its own deck through signoff's netlist. The
calibration bench (benches/cal.sp) runs trim_sar, compiled by Icarus (`make logic`), inside
ngspice through d_cosim against the transistor channel.
cells/trim_dac.spice is typed out by cells/trim_dac.py. Every bench prints the
reference current, V(VMID) - VDD/2 and V(TIA_OUT) - V(VMID) beside its figures and voids
its run when the current is below 1 uA or either voltage is off by more than 50 mV. The
layouts are klayout.db scripts in layout/, one for each drawn cell, writing build/gds/.

## Tools

- `signoff`, the sign-off command that this project needs. It runs the benches at every
  corner and mismatch sample, checks the drawn cells with Magic, netgen and KLayout, and
  holds each figure to the specification. Its last line is the verdict, and only SIGNOFF
  PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
  signoff/pending.
- ngspice 45, Magic, netgen and KLayout, and the SKY130 kit (sky130A under PDK_ROOT).
- Icarus Verilog 13, and OpenROAD with its flow scripts (ORFS under FLOW_HOME, platform
  sky130hd) for trim_sar.
- Python 3 with numpy and pytest (matplotlib for the plots), and $PYTHON_EXE (default
  /opt/eda/bin/python3) with the klayout module for the layout scripts.

CI (`bash .ci/run`) installs what it uses, runs `make test`, builds every layout, the
channel's LEF and the extractions from source, prints signoff/pending and then runs
`signoff run` on each configuration in signoff/, so that the verdict comes last.

CI took 20 min 35 s of wall time on 8 cores in a clean clone beside the locked limits with an
empty HOME on 2026-12-25, against the 20 minutes that it aims at. The channel's configuration
runs on seven cores beside the others and took 19 min 16 s (spec 990 s, faults 166 s); the
others finished beside it within 11 minutes. A run of the same tree with the channel on all
eight cores took 22 min 4 s, so seven are kept. Before the repairs of Design failures (CI over
its half hour with every leaf extracted) CI took 40 min 27 s. Verdicts: SIGNOFF PASS for
cal_cmp, ina_res, opamp, pulldown, tia_fb, trim_dac, trim_sar and vmid_div, and SIGNOFF OPEN
for channel (only trim_residual_vdd_low open) and channel_drawn (only the area goal open, with
Magic's DRC under its 'tool:' row), each with its lock item passed.
