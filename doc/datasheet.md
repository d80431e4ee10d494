# tatami-readout channel: datasheet

The channel reads the motional current of a MEMS resonator and turns it into a voltage, for a
timing and sensing chip in SKY130. A transimpedance amplifier (A0 with Rf = 10 kohm) and a
three-op-amp instrumentation amplifier (A1 and A2 with a gain of 5, A3 with a gain of 2) give
100 kohm from the input current to OUT, read against VMID, with at least 1 MHz of bandwidth
into 10 pF. A buffer (A4) makes VMID, the one signal ground that sets the TIA's input, biases
REF, drives the difference stage's reference and is the level OUT is read against. A
beta-multiplier reference biases all five op-amps, which are one cell. A seven-bit offset trim
(trim_dac) injects a correction current into IIN, a comparator (cal_cmp) and a small logic
block beside the channel (trim_sar) find the trim code at power-up, and EN powers the whole
channel down.

```
 drive ─┬─ Rm ─ Lm ─ Cm ─┐                      resonator (outside the channel)
        └────── Cft ─────┤ IIN
                         ▼
 VMID ──► TIA: A0, Rf 10k ‖ Cf ── TIA_OUT ──► INM ┐
                                                  ├─ INA: A1, A2 (x5), A3 (x2) ──► OUT, 10 pF
 REF (antiphase drive via Cref, biased from VMID) ► INP ┘        ▲ VR
 VMID buffer: divider, A4 ───────────────────────────────────────┴──► VMID pin
 bias: beta multiplier, start-up ── IB0..IB5 ──► A0 .. A4, cal_cmp
 trim_dac: string VDD..VSS, middle at VMID, tree by TRIM6..TRIM0, Rt ──► IIN
 EN ──► bias, VMID divider, trim string; pulldown holds OUT, VMID, TIA_OUT at VSS when low
 OUT, VMID ── 16 us filters ── cal_cmp ──► CMP ──► trim_sar ──► TRIM6..0, busy ──► CAL_EN
```

OUT - VMID = 10 (V(REF) - V(TIA_OUT)), which is +100 kohm times the current into IIN when
REF carries no signal. REF takes the antiphase drive through Cref = 5 pF against 1 kohm to
VMID, a replica of the feedthrough (Cref Rref = Cft Rf), so the feedthrough cancels at OUT and
the motional current is left.

## Sources of the figures

Every figure below names its source. Most come from one whole run,
`signoff run signoff/channel.toml` in CI on 2026-12-25, which simulates every leaf extracted
(the op-amp in all five places and the trim DAC with their parallel fingers merged, the INA's
resistor array, the bias cell, Rf with Cf, the VMID divider, the pull-down cell and the
comparator) and the wiring between them from the channel's schematic with the top cell's
extracted wire loads.
These are called "extracted core" below. The whole channel extracted as one cell is signed off
by `signoff run signoff/channel_drawn.toml` (see Layout). Supply rejection, the trim and the
power-down are benches of that run. The datasheet's other benches (THD, the detected
resonance, the supply current at the extreme corners) were run with
`signoff sim signoff/channel.toml BENCH --corner ...` (`make thd`, `make resonance`) on the
extracted core before the comparator was added, which loads OUT and VMID with under 0.1 pF
and no DC current. Mismatch at the extreme corners, the output swing and the trim DAC alone come from
benches/crossings.toml, where every cell is simulated from its schematic (`make mismatch`,
`make swing`, `make trim_dac`). Model figures come from the model bench of the whole run.

## Pins

| pin | direction | type | range |
|---|---|---|---|
| VDD | supply | power | 1.62 V to 1.98 V |
| VSS | supply | ground | 0 V |
| IIN | input | current, virtual ground at VMID | 4 uA peak linear, source up to 3 pF, recovers from 40 uA |
| REF | input | voltage, gate of A2 | VMID within 2 mV DC (no DC current), 5 mV peak AC |
| OUT | output | voltage, read against VMID | VMID - 0.68 V to VMID + 0.68 V at 1% compression (ss_cold); see the swing rows |
| VMID | output | voltage, mid-supply | VDD/2, 2 uA AC load at most, next stage's input up to 10 pF |
| EN | input | CMOS logic, gates only | high: on; low: powered down, OUT, VMID and TIA_OUT at VSS |
| TRIM6 .. TRIM0 | input | CMOS logic, gates only | offset-binary trim code, TRIM6 the MSB; 1000000 is no correction |
| CAL_EN | input | CMOS logic, gates only | high: the comparator on, for a calibration; trim_sar's busy drives it |
| CMP | output | CMOS logic | high when the filtered OUT is above the filtered VMID; low with CAL_EN or EN low |

EN, TRIM and CAL_EN draw no DC current: they drive only gates, of inverters and switches in
bias, vmid_div, trim_dac, pulldown and cal_cmp.
Drive them to VSS or VDD; every bench drives them through 1 kohm. EN and CAL_EN read low
below 0.3 VDD and high above 0.7 VDD. TRIM6..TRIM0 must be driven to the rails: each drives one
side of its tree level's transmission gates directly, so a level between the rails leaves a
deselected switch partly on and moves the correction; trim_sar drives them rail to rail. One
step of the code moves the settled output by at most 1.4 mV (0.14 mV at the INA input); no
bench changes the code while the channel runs.

## Operating conditions

| parameter | min | max |
|---|---|---|
| supply VDD | 1.62 V | 1.98 V |
| temperature | -40 C | 125 C |
| load on OUT | | 10 pF |
| capacitance at IIN (Cp + Cft) | | 3 pF |
| input current, linear | | 4 uA peak |
| drive | referenced to VMID, see below | |

The channel is characterised at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and
capacitors low), and at -40, 27 and 125 C at each corner where a row asks for it.

## Electrical characteristics

Min and max are over the three corners at the temperatures given. Typ is tt at 27 C.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| transimpedance at 100 kHz | -40, 27, 125 C | 83.6 | 99.9 | 119.3 | kohm | extracted core, ac |
| transimpedance, resonator driven at f0, 4 uA peak | -40, 27, 125 C | 83.6 | 99.9 | 119.3 | kohm | extracted core, func |
| phase of Zt at 100 kHz | -40, 27, 125 C | -4.96 | -3.43 | -2.31 | deg | extracted core, ac |
| -3 dB bandwidth into 10 pF | -40, 27, 125 C | 1.78 | 2.53 | 3.70 | MHz | extracted core, ac |
| input-referred current noise at 100 kHz | 125 C, any trim code | 2.93 | 2.96 | 3.01 | pA/rtHz | extracted core, noise |
| offset at the INA input, \|mean\| + 3 sigma | 30 samples a corner, no trim | | 4.96 | 5.06 (ss_cold) | mV | tt extracted core, ss_cold and ff_hot schematic |
| offset at the INA input, mean - 3 sigma and mean + 3 sigma | 30 samples a corner, no trim | -5.06 (ss_cold) | -4.96 and 4.85 | 4.85 (tt) | mV | as above |
| offset drift at the TIA output, \|mean\| + 3 sigma | 30 samples a corner, -40 to 125 C | | 1.64 | 2.51 (ff_hot) | uV/C | as above |
| INA CMRR at DC, every sample | 20 samples a corner | 63.4 (ss_cold) | 65.9 (least at tt) | | dB | extracted core, cmrr |
| supply current, idle | | 0.653 (ss_cold) | 1.102 | 2.061 (ff_hot) | mA | extracted core, supply |
| THD, 4 uA peak at 100 kHz | tt | | -69.4 | | dB | extracted core, FFT of a 1.6 ms transient (`make thd`) |
| THD, 4 uA peak at 100 kHz | each corner | -77.9 (ff_hot) | -65.7 | -54.0 (ss_cold) | dB | model |
| phase margin, TIA loop | -40, 27, 125 C | 102.9 | 110.0 | | deg | extracted core, loops |
| phase margin, A1 and A2 | -40, 27, 125 C | 60.6 | 69.3 | | deg | extracted core, loops |
| phase margin, A3 into 10 pF | -40, 27, 125 C | 82.3 | 88.2 | | deg | extracted core, loops |
| phase margin, VMID buffer | -40, 27, 125 C | 64.0 | 68.9 | | deg | extracted core, loops |
| reference current after a supply ramp or an EN edge | -40, 27, 125 C | 6.25 | 9.99 | 18.1 | uA | extracted core, startup |
| supply at which the reference fires, 1 ms ramp | -40, 27, 125 C | 0.81 | 0.90 | 1.24 | V | extracted core, startup |
| output swing above VMID, 1% compression | DC, at the corner's temperature | 0.686 (ss_cold) | 0.786 | 0.884 (ff_hot) | V | schematic, swing (`make swing`); tt and ss_cold from the run before the trim and power-down |
| output swing below VMID, 1% compression | DC, at the corner's temperature | 0.684 (ss_cold) | 0.888 | 0.963 (ff_hot) | V | as above |
| model against transistors, Zt at 100 kHz | each corner | -0.05 | -0.04 | -0.03 | % | model bench |
| supply current, EN low | -40, 27, 125 C | 0.071 | 0.077 | 4.21 (ff_hot, 125 C) | uA | extracted core, powerdown |
| wake-up from EN rising, current source at IIN | -40, 27, 125 C | 8.8 | 10.4 | 12.0 (ss_cold, 125 C) | us | extracted core, powerdown |
| offset trim range at the INA input, each side, 1.62 V | -40, 27, 125 C | 6.25 (ff_hot, 125 C) | 6.33 and 6.46 | | mV | extracted core, trim |
| trimmed offset at the INA input, \|mean\| + 3 sigma | tt, 27 C, 30 samples | | 0.146 | | mV | extracted core, trim |

The transimpedance follows Rf, which moves with the resistor corner and with temperature:
the highest value is at ss_cold (resistors high) at 125 C and the lowest at ff_hot
(resistors low) at -40 C. The bias current, and with it the channel's supply current, rises
with temperature and at the fast corner, because the beta multiplier runs a current of
1/(mu Cox R^2). The specification bounds the supply current at tt only.

The output swing is where OUT falls 1% short of the DC transimpedance times the input
current, from a DC sweep of the current into IIN. Its least, 0.68 V on either side of VMID
at ss_cold, is 6.2 uA of input current there, 1.5 times the linear range of 4 uA peak. With
ff devices at 1.62 V and 125 C it reads 0.718 V above and 0.785 V below VMID. The ff figures
come from `make swing` with the trim DAC and the pull-down cell in the channel, and match the
run before them to the last digit. At tt and ss_cold the same bench now runs past signoff's
30-minute time-out (Design failures, The output swing's DC sweep runs past signoff's
time-out), so their figures are from the run before the trim and the power-down. Both modes
add, with EN high, only a 1.25 Mohm path into IIN and off switches on OUT, VMID and TIA_OUT,
so they are not expected to move the swing; that expectation is not run.
![Transimpedance against frequency](zt.png)

![Input-referred noise at 125 C](noise.png)

![Offset samples at tt](offset.png)

## Supply rejection and the drive's reference

The drive (the resonator's far end, and the antiphase drive that feeds REF through Cref) must
be referenced to VMID, and it must take VMID at a high-impedance input, not return its current
into the VMID pin. VMID is VDD/2 and carries half the supply's ripple up to its divider's
filter pole. The TIA's input follows VMID with the noise gain 1 + Rf/Zs, while REF follows it
with gain 1, so a drive referenced to VSS leaves 10 Rf/Zs of VMID's ripple at OUT, which is
about 1 at resonance. With the drive referenced to VMID the ripple reaches the resonator's
far end too and cancels, and what is left comes through Cp (IIN to VSS) and the op-amps' own
supply rejection. Every bench of the project drives the resonator that way, from a copy of
VMID.

(OUT - VMID)/VDD, ripple on the supply through 1 ohm, no input, trim code 1000000 unless
the row gives another (extracted core, the psrr bench of the whole run):

| corner | drive referenced to | trim code | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|---|
| tt | VSS | 1000000 | -60.0 dB | -12.5 dB | -24.5 dB |
| tt | VMID | 1000000 | -62.6 dB | -31.9 dB | -25.6 dB |
| tt | VMID | 0000000 | -28.1 dB | -29.5 dB | -25.5 dB |
| tt | VMID | 1111111 | -28.0 dB | -26.7 dB | -26.2 dB |
| ss_cold | VSS | 1000000 | -58.6 dB | -13.0 dB | -26.0 dB |
| ss_cold | VMID | 1000000 | -60.6 dB | -33.4 dB | -26.6 dB |
| ss_cold | VMID | 0000000 | -28.0 dB | -30.8 dB | -26.9 dB |
| ss_cold | VMID | 1111111 | -27.8 dB | -25.5 dB | -26.1 dB |
| ff_hot | VSS | 1000000 | -60.6 dB | -12.0 dB | -23.5 dB |
| ff_hot | VMID | 1000000 | -63.5 dB | -30.7 dB | -24.9 dB |
| ff_hot | VMID | 0000000 | -28.1 dB | -28.4 dB | -24.7 dB |
| ff_hot | VMID | 1111111 | -28.3 dB | -28.1 dB | -26.7 dB |

At the middle code the trim's tap sits at VMID and adds nothing: the figures at 100 kHz are
within 0.6 dB of the channel's before the trim was added (-32.2, -33.8 and -30.9 dB), which
the psrr_trim rows hold to 1 dB. Away from the middle the correction is a fixed fraction of
the supply, because the string runs from VSS to VDD, so OUT carries 10 times the correction
times the supply's relative ripple. At the end codes the correction is 0.4% of VDD at the INA
input, so OUT carries 4% of the ripple, -28 dB, flat from DC up. At 100 kHz this adds to the channel's own response in phase at one end and against
it at the other. A supply with 1 mV of ripple thus puts 40 uV on OUT at the end codes, the
same effect that the trim_residual_vdd_low and trim_residual_vdd_high rows hold at DC.

VMID itself carries -6.0 dB of the ripple at 1 kHz, -12.4 dB at 100 kHz and -31.9 dB at
1 MHz at tt, so a next stage that reads OUT against VMID sees the figures above, and one that
reads OUT against VSS sees VMID's ripple as well.

## Detected resonance

The chip compares the channel's output with its drive, and locks where the phase of OUT
against the drive crosses zero. The motional current is in phase with the drive at f0, so
the channel's own phase at 100 kHz moves the detected frequency by tan(phase)/2Q. At
Q = 10,000 the detected resonance reads:

| corner | phase of Zt at 100 kHz | detected f0 - f0 | source |
|---|---|---|---|
| tt, 27 C | -3.39 deg (transistors), -3.50 deg (model) | -3.06 ppm | model |
| tt, 27 C | | -2.97 ppm | extracted core, AC sweep (`make resonance`) |
| ss_cold, -40 C | -4.91 deg (transistors), -5.08 deg (model) | -4.31 ppm | model |
| ff_hot, 125 C | -2.27 deg (transistors), -2.34 deg (model) | -2.20 ppm | model |

The sweep covers +-100 ppm in 2001 steps, with the feedthrough (Cft = 0.5 pF) and its
replica on REF. The model's sweep takes 1.1 ms at tt (sweep_ms of the model bench), against 4.3 s
of ngspice analysis for the same sweep of the transistor channel at tt (`make resonance`, with the
trim DAC's 679 devices in the netlist), about 4000 times as long. A fixed phase error is a fixed frequency offset, so it can be calibrated out with the
resonator's characterisation; its spread over corners is 2 ppm.

![Phase near resonance at Q = 10,000](resonance.png)

## Offset trim

The trim cancels the channel's own offset. A string of 128 res_high_po segments runs from VSS
to VDD with its middle node tied to VMID; a seven-level tree of lvt transmission gates,
steered by TRIM6..TRIM0, picks a tap, and Rt (25 res_high_po units, 1.25 Mohm nominal)
carries the tap's voltage against VMID into IIN. The correction referred to the INA input is

    Vcorr = Rf (Vtap - VMID) / (Rt + Rtree + Rstring)

which is zero at 1000000 and grows with the code. The code is offset binary: 0000000 gives
the most negative correction and 1111111 the most positive. With EN low the string is opened
at both ends, so it draws nothing.

The code is found by seven successive approximations, MSB first, keeping each bit whose trial
still leaves V(OUT) - V(VMID) below zero (the trim bench, with ideal decisions from operating
points; the channel does the same on chip, see Calibration). All figures are from the trim bench of the whole run,
extracted core with the DAC extracted; the residuals and drift come from 30 mismatch
samples at tt, each trimmed at 27 C and 1.8 V and then moved with its code held.

| figure | condition | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| correction at 0000000 | 1.62 V, least of -40, 27, 125 C | -6.45 (125 C) | -6.50 (125 C) | -6.40 (125 C) | mV |
| correction at 1111111 | 1.62 V, least of -40, 27, 125 C | 6.30 (125 C) | 6.36 (125 C) | 6.25 (125 C) | mV |
| largest step, every code | 1.98 V, the corner's temperature | 0.136 | 0.137 | 0.134 | mV |
| smallest step, every code | 1.98 V, the corner's temperature | 0.118 | 0.120 | 0.099 | mV |
| smallest step, every code | 1.62 V, 125 C | 0.093 | 0.097 | 0.076 | mV |
| trimmed offset, \|mean\| + 3 sigma | 27 C, 1.8 V | 0.146 | | | mV |
| trimmed at 27 C, then at -40 C | | 0.263 | | | mV |
| trimmed at 27 C, then at 125 C | | 0.188 | | | mV |
| trimmed at 1.8 V, then at 1.62 V | | 0.605 (limit 0.6, missed) | | | mV |
| trimmed at 1.8 V, then at 1.98 V | | 0.532 | | | mV |
| trimmed drift at the TIA output, \|mean\| + 3 sigma | -40 to 125 C | 1.59 | | | uV/C |
| input-referred noise at 100 kHz, codes 0000000 / 1000000 / 1111111 | 125 C | 2.960 / 2.961 / 2.961 | 2.929 / 2.929 / 2.929 | 3.012 / 3.012 / 3.012 | pA/rtHz |

Each step is the correction's change between neighbouring codes. The step is largest at the
top of the supply, where the string's tap spacing, VDD/128, is widest, and the range is least
at the bottom. The smallest steps were read at ff_hot and 125 C, where several levels of the
tree switch at once: 0.099 mV from 95 to 96, 0.112 mV from 111 to 112 and 0.114 mV from 79 to
80 at 1.98 V (the plot below). Every step stays above zero, so the transfer is monotonic at
every corner run. A sign search ends within one step of zero, so the trimmed residual is at
most one step, 0.14 mV, plus the spread of the step itself. A trim taken at 1.8 V holds within
0.6 mV at 1.98 V (0.532 mV) but not at 1.62 V (0.605 mV), because the correction is a fixed
fraction of VDD and moves by 10% of itself from 1.8 V to 1.62 V or 1.98 V, up to 0.7 mV for a
channel that needs the whole range. The same row read 0.594 mV before the comparator's devices
entered the mismatch draw. A chip that trims at its own supply removes that term, and the
channel's own calibration does exactly that at power-up.

The DAC alone (`make trim_dac`, schematic, ss, 1.62 V, -40 C, the tap at mid-supply): the tree
of seven gates in series is 5.69 kohm and the EN switch 0.22 kohm, 0.43% of Rt (1.361 Mohm
there), against the plan's 1%. At tt it is 0.18% and at ff_hot 0.15%. The string draws 5.79 uA
there, 7.03 uA at tt and 8.49 uA at ff_hot, from the same block run at each corner.

Outside CI, the same bench under 30 mismatch samples at ss_cold and ff_hot on the schematic
(`make mismatch`, doc/crossings.md) reads a trimmed offset of 0.131 mV at ss_cold and
0.154 mV at ff_hot (|mean| + 3 sigma, each sample trimmed at the corner itself), and a
trimmed drift of 0.96 and 2.48 uV/C.

![Trim transfer and steps at 1.98 V](trim.png)

## Calibration

The channel finds its own trim code at power-up. A comparator leaf inside the channel
(cal_cmp) reads OUT against VMID, each through its own RC filter of about 15 us, and a small
digital block beside the channel (trim_sar, on sky130_fd_sc_hd) runs the seven successive
approximations on its output CMP and drives TRIM6..TRIM0. trim_sar's busy drives CAL_EN,
which turns the comparator on for the run only.

A run goes as follows:

- cal rises with EN high and OSC low, and busy rises, so CAL_EN turns the comparator on.
- The code is set to 1000000 and the logic waits 192 clock cycles, long enough for the
  comparator's filters to settle and for the channel to leave its wake-up.
- For each bit from TRIM6 down, the bit is set and the logic waits 96 cycles. The bit is kept
  if CMP is low (OUT below VMID) at the end of the wait.
- busy falls, done rises, and the code holds until reset or the next run.

At 1 MHz a run takes 864 us. EN falling or OSC rising during a run aborts it and restores the
code held before it, with done left low. The resonator must be quiet when cal rises, because a
ringing resonator puts its signal on the comparator's input: the drive must stay off (at VMID)
for 6 x 2Q/w0 before cal, 190 ms at Q = 10,000.

| figure | condition | value | limit | unit | source |
|---|---|---|---|---|---|
| calibrated offset at the INA input, \|mean\| + 3 sigma | tt, 27 C, 10 samples | 0.155 | 0.3 | mV | extracted core, cal |
| the same | ss_cold / ff_hot, 30 samples | 0.138 / 0.176 | 0.3 | mV | schematic, `make mismatch` (doc/crossings.md) |
| time from cal rising to done rising | 1 MHz clock, every sample | 867.5 | 1000 | us | extracted core, cal |
| code against the trim bench's ideal search on the same sample | tt, samples 1 to 10 | equal in 9, one code above in 1 | within one code | | extracted core, cal and trim |
| comparator current with CAL_EN high, IN at the trip point, IB held at 2.5 uA | tt / ss_cold / ff_hot | 16.2 / 13.0 / 27.0 | 20 at tt | uA | extracted core, cal_cmp |

The residual's mean sits about half a step below zero, because a bit is kept while OUT is still
below VMID, as in the trim bench. The code comparison was read sample by sample from the codes
that the cal and trim benches print for the same fixed-seed samples of one run; no row holds it.
The comparator draws the most at its trip point, where the output NOR conducts through both
halves. Between trips it draws 13.0 to 14.2 uA over IN from 0.1 V to VDD - 0.1 V, with IB
at 2.5 uA.

![A calibration run: OUT - VMID through a 16 us low-pass, the code, CMP and CAL_EN](calibration.png)

The plot is drawn from sample 1 of the cal bench. The filtered trace is computed from
V(OUT) - V(VMID) with a single 16 us pole, as the comparator's filters see it.

### The comparator

cal_cmp is continuous-time: a preamplifier (an nfet_01v8 pair of 200/5 um, common centroid,
with res_high_po loads), a second stage with a PMOS mirror load, a gain stage, and a NOR with
EN_b at the output, so CMP sits at VSS whenever CAL_EN is low. Its bias is IB5, one unit of the
bias cell's mirror (2.5 uA at tt), so with EN low the whole cell is off. Each input filter is
0.97 Mohm of res_high_po and an nfet gate capacitor of about 15 pF; it loads OUT and VMID with no
DC current and 60 to 70 fF at 1 MHz.

| figure | tt, 27 C | ss_cold, -40 C | ff_hot, 125 C | limit | unit |
|---|---|---|---|---|---|
| trip point, \|mean\| + 3 sigma of 30 samples | 0.571 | 0.554 | 0.624 | 0.83 | mV |
| trip point with no mismatch | 0.008 | 0.006 | 0.032 | | mV |
| noise at the comparator's input, 1 Hz to 100 MHz | 27.8 | 23.0 | 35.2 | 40 | uV rms |
| CMP 96 us after IN steps from 0.12 mV on the other side of the trip point to 0.12 mV past it, the worse level's distance from its rail | 3.0e-7 | 2.3e-7 | 4.6e-6 | 10 | % of VDD |
| time to a clean level after the same step, rising / falling | 22.0 / 20.6 | 20.6 / 19.8 | 22.6 / 19.6 | 96 | us |
| filter time constant | 14.8 | 15.5 | 13.7 | | us |
| supply current with EN low | 0.16 | 0.13 | 10.2 | | nA |
| load on IN / REF at 1 MHz | 58 / 57 | 61 / 59 | 56 / 54 | 100 | fF |

All from the comparator's bench on its extraction in the channel's run. That bench feeds IB
from a fixed 2.5 uA at every corner, and the figures hold for that current; in the channel IB5
follows the bias cell's current, which is not 2.5 uA at ss_cold and ff_hot. The plan gives the
comparator 1 mV at OUT for its offset and the filtered noise together; 0.83 mV of it is the
offset row's and 0.17 mV the noise's at 3 sigma (the channel's 40 uV rms through the filter and
the cell's own 40 uV at most). With EN low, and with EN high but no current at IB, CMP stays
within 0.2 uV of VSS over IN from 0.1 V to VDD - 0.1 V.

### The logic

trim_sar is synthesisable SystemVerilog (rtl/trim_sar.sv), 37 flip-flops. Its testbench
(benches/trim_sar_tb.sv) runs 1049 checks against a model comparator: every one of the 128
codes as the answer, offsets beyond both ends of the range, reset with no unknown output, cal
during a run, cal with en low or osc high, en falling and osc rising in every part of a run,
and the run's length. It runs on the RTL, on the flow's synthesis with the kit's cell models
and on the routed netlist. The stock OpenROAD flow (flow/trim_sar.sh) hardens it at a 10 MHz
clock, ten times the clock in use, with the slow and fast corners and a 5% derate.

| figure | value | limit |
|---|---|---|
| testbench failures, RTL / synthesis / routed netlist | 0 / 0 / 0 of 1049 checks each | 0 |
| setup slack at 10 MHz, slow / fast corner | 77.5 / 79.0 ns | 0 or more |
| hold slack, slow / fast corner | 0.744 / 0.096 ns | 0 or more |
| DRC and antenna violations | 0 and 0 | 0 |
| area | 8100 um^2 die (90 um x 90 um), 2536 um^2 of 237 cells, 37 flip-flops | |

The figures come from `signoff run signoff/trim_sar.toml` in CI on 2026-12-25. The slow corner
is ss, 1.60 V, 100 C and the fast ff, 1.95 V, -40 C, each timed alone on the routed design with
its parasitics and a 5% derate. The flow builds trim_sar's GDS and LEF under
build/trim_sar/flow; neither is committed.

## Power-down

EN low stops every current of the channel: the beta multiplier's devices are held off and its
start-up leg opened with kick held at VSS, the VMID divider and the trim string are opened,
and the pull-down cell holds OUT, VMID and TIA_OUT at VSS through 1/0.5 um switches, so that
no op-amp input floats. With its reference gone each op-amp's bias falls to zero. EN high
releases them, the start-up fires again and the channel settles.

Supply current with EN low, averaged over five whole cycles at the end of 200 us with EN low,
from a settled transient with a 4 uA peak, 100 kHz current still flowing into IIN (extracted
core, the powerdown bench of the whole run):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.072 uA | 0.077 uA | 0.897 uA |
| ss_cold | 0.071 uA | 0.076 uA | 0.215 uA |
| ff_hot | 0.072 uA | 0.089 uA | 4.21 uA |

Most of the idle current at 125 C flows in the op-amps' own PMOS current sources. With IB
gone, each op-amp's pbias diode floats, and its mirrors multiply the diode's leakage: at
ff_hot and 125 C each output source (88/2.5) carries about 0.43 uA and each folding source
about 0.20 uA, of the 4.2 uA in all. These device currents come from the design review
(Review of the modes as built, finding 38), an operating point with EN low on the extracted
core; our own bench reads only the total. The same floating node
makes the current fall as 1/t at 27 C (tt: 68 nA at 0.2 ms, 25 nA at 0.5 ms, 13 nA at 1 ms with
EN low), so the figures at and below 27 C are upper bounds. A switch holding each op-amp's
pbias at VDD would remove this current if a tighter power-down were wanted.

Wake-up, from EN rising through VDD/2 to OUT - VMID staying within 1% of its settled amplitude,
with a 4 uA peak, 100 kHz current into IIN from a 1 Mohm, 2 pF source:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 10.2 us | 10.4 us | 10.8 us |
| ss_cold | 11.2 us | 11.6 us | 12.0 us |
| ff_hot | 8.8 us | 9.0 us | 9.4 us |

These are the channel's own times: the bench opens the motional branch and drives IIN from a
current source. A driven resonator adds its own settling. Its motional current builds up with
the time constant 2Q/w0, 159 us at Q = 50 and 100 kHz, and takes 4.6 time constants, 0.73 ms,
to come within 1% of its final amplitude, so after the drive has stopped the resonator sets
the wake-up. With the drive kept on while EN is low, IIN sits on Rf and the pull-down switch,
so the resonator keeps most of its current and settles back with the same time constant; the
design review (Review of the plan's modes, finding 36) puts that at about 350 us to 1% at
Q = 50 by calculation. No bench runs that case.

Outside CI, `make crossings` runs the power-down at the eight crossings of doc/crossings.md on
the schematic: 0.064 uA to 3.87 uA with EN low (the most at ff, 1.62 V, 125 C) and a wake-up
of 7.8 us to 12.0 us.

## Model

The model (`python3 -m model`, README, Model) takes its parameters from block simulations
at each corner in the same run and is compared with the transistor channel there. Its figures
from the whole run, beside the transistors' (extracted core):

| figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| Zt at 100 kHz (kohm) | 99.82 | 99.85 | 109.50 | 109.56 | 90.92 | 90.95 |
| phase at 100 kHz (deg) | -3.55 | -3.43 | -5.13 | -4.96 | -2.38 | -2.31 |
| bandwidth (MHz) | 2.37 | 2.53 | 1.66 | 1.78 | 3.45 | 3.70 |
| noise at 100 kHz (pA/rtHz) | 2.67 at 27 C | | 2.37 at -40 C | | 3.02 at 125 C | 3.01 at 125 C |
| offset, \|mean\| + 3 sigma (mV) | 4.59 | 4.96 | 4.80 | 5.06 (schematic) | 4.37 | 4.52 (schematic) |
| THD at 4 uA peak (dB) | -65.7 | -69.4 | -54.0 | | -77.9 | |
| trim correction at 0000000 (mV) | -7.19 | -7.18 | -6.53 | -6.52 | -7.84 | -7.82 |
| trim correction at 1111111 (mV) | 7.04 | 7.03 | 6.39 | 6.38 | 7.67 | 7.65 |
| mean trim step (mV) | 0.112 | | 0.102 | | 0.122 | |

The model's bandwidth reads about 7% low. Each op-amp is a Norton source into its own load,
taken in the differential mode for A1 and A2, and each stage's loop comes out about 1% too
weak at 3 MHz. The model's THD sums the harmonics of the four op-amps in phase, which is the
worst case, and reads 3.7 dB worse than the transistors' FFT at tt. The noise is the
transistors' within 0.3% where both were run at the same temperature. The model's offset is
from 32 op-amp followers and the transistors' from 30 channels, so the two are separate
draws of the same spread. The trim's figures are at each corner's own supply (1.8, 1.62 and
1.98 V) and 27, -40 and 125 C; the model's transfer is Rf (Vtap - VMID)/(Rt + Rsource), with
Rt and the string's source resistance at the tap from a block run of trim_dac at the corner,
and it reads the end codes within 0.2% of the transistors'. Its step is the mean over the 127
steps; the transistors' steps are in the offset trim section.

## The op-amp cell on its own

All five op-amps are one cell, and the channel holds every loop it closes to 60 deg or more
(the loops bench: 60.6 deg at worst, A1 and A2 at ff_hot and 125 C). The cell alone, open
loop into 10 kohm to VDD/2 and 10 pF on its own drawn bias cell (`signoff run
signoff/opamp.toml`, extracted), gives:

| figure | least | at | tt, 27 C | greatest | at |
|---|---|---|---|---|---|
| open-loop gain at DC | 81.3 dB | ss_cold, 125 C | 85.3 dB | 88.7 dB | ff_hot, -40 C |
| unity-gain frequency | 23.6 MHz | ss_cold, -40 C | 40.3 MHz | 67.7 MHz | ff_hot, 125 C |
| phase margin as a unity-gain follower | 52.7 deg | ff_hot, 125 C | 68.2 deg | 79.5 deg | ss_cold, -40 C |

So the cell is stable as a unity-gain follower into 10 kohm and 10 pF at every corner and
temperature, with 52.7 deg at worst; at ff_hot and 27 C it reads 58.4 deg, so only the hot,
fast end is under 55 deg. In the channel, where A1 and A2 run at a gain of 5, A3 at 2 into
10 pF and A4 as a follower on VMID, every loop reads 60.6 deg or more at every corner and
temperature (the loops bench). A new use of the cell, with another load, gain or a capacitive
feedback, must check its own loop with the loops bench's method rather than rely on these
figures.

## Layout

Every leaf is drawn by its own klayout.db script and signed off alone, and the top cell places
them all. The channel's benches simulate every leaf extracted.

| cell | area | size | sign-off |
|---|---|---|---|
| opamp | 11434 um^2 | 76.5 um x 149.5 um | `signoff run signoff/opamp.toml`, open-loop gain |
| ina_res | 8707 um^2 | 84.3 um x 103.3 um | signoff/ina_res.toml, R3/R2 and 1 + 2 R1/Rg |
| bias | 6960 um^2 | 127.9 um x 54.4 um | signoff/opamp.toml, with its EN devices |
| tia_fb | 1737 um^2 | 28.1 um x 61.9 um | signoff/tia_fb.toml, Rf at 100 kHz with Cf |
| vmid_div | 16300 um^2 | 130.4 um x 125.0 um | signoff/vmid_div.toml, MID against VDD/2 |
| trim_dac | 29451 um^2 | 222.9 um x 132.1 um | signoff/trim_dac.toml, the reach at both end codes |
| pulldown | 260 um^2 | 16.1 um x 16.1 um | signoff/pulldown.toml, each switch's leakage |
| cal_cmp | 26479 um^2 | 180.8 um x 146.5 um | signoff/cal_cmp.toml, CMP 96 us after IN steps from 0.12 mV on the other side of the trip point to 0.12 mV past it |
| channel | 245298 um^2 | 719.1 um x 341.1 um | signoff/channel_drawn.toml, transimpedance and bandwidth |

Each configuration runs both DRC decks, LVS and the extraction, and holds its row at the three
corners and at -40, 27 and 125 C on the extracted netlist.

- The op-amp's input pair is common-centroid and interdigitated with dummies and a guard ring,
  and the folding sources and the mirror are interdigitated.
- The INA's array places every resistor of one ratio about one centre, with a dummy at each end.
- The VMID divider interleaves its halves (A B B A A B B A) between edge dummies, all units in
  one orientation, under its sixteen filter plates.
- The trim string is one row of 128 segments with a dummy at each end, and Rt is 25 units of
  the same res_high_po as Rf, so that Rf/Rt tracks over temperature. The tree is sixteen equal
  columns of lvt transmission gates, each a subtree of eight string taps.
- Rf's two units lie beside the two Cf plates, whose bottom plate is on TIA_OUT, so that its
  substrate load stays off the summing node.
- The comparator's two input filters are drawn segment for segment alike and interleaved, its
  input pair is common-centroid with dummies, and its load resistors are interleaved.

The op-amps, the bias and the comparator sit in one row over a routing channel and the other
leaves in one row under it, hung from the channel. The comparator is at the far end of the top
row from IIN, flipped so that its pins face the channel, and CMP and CAL_EN run on the two
tracks nearest the top row, away from IIN. A0 is over the feedback network and the DAC, whose OUT end faces
them. A1 is mirrored about the axis it shares with A2, with the resistor array centred under
that axis, so TIA_OUT and REF drop into the two inputs as a mirrored pair on adjacent tracks.
The straps are listed net by net in layout/channel.py: met3 from each pin to its track and met4
along the channel, and none runs on met3 or met4 over a MIM plate (the script stops if one
would). VDD and VSS are met5 rings. The pins sit at the left end of the channel's tracks, so no
pin strap crosses a leaf. The plan sketched them along the bottom edge.

On the whole channel's extraction (`signoff run signoff/channel_drawn.toml` in CI on
2026-12-25) the transimpedance at 100 kHz reads 83.6 kohm to 119.3 kohm (99.9 kohm at tt,
27 C) and the bandwidth 1.81 MHz at worst (ss_cold, -40 C, 2.54 MHz at tt, 27 C), within
0.05 MHz of the extracted core's figures at every corner and temperature.

The top cell's own wiring, from Magic's extraction of the whole channel with each leaf's own
extraction taken off (the wiring bench of signoff/channel_drawn.toml, layout/wiring.py):

| net | wiring | budget |
|---|---|---|
| IIN | 34.0 fF | under 50 fF |
| TIA_OUT | 72.1 fF | |
| REF | 65.6 fF | |
| TIA_OUT - REF | 6.5 fF | within 10 fF |
| OUT | 116.7 fF | beside the 10 pF load |

The estimated wire loads of the channel's wiring levels (cells/channel.spice and the copies in
the block benches) carry these four figures, rounded, so that the runs of signoff/channel.toml
see the drawn wiring. The channel is 0.245 mm^2 against the plan's 0.16 mm^2. It was
0.187 mm^2 before the comparator, whose filter capacitors take most of its 0.026 mm^2; the
leaves alone take 0.145 mm^2, so the budget needs smaller leaves (Design failures, Whole
channel over its area budget).

![Channel layout](channel_layout.png)

![Op-amp layout](opamp_layout.png)

![INA resistor array layout](ina_res_layout.png)

![Bias cell layout](bias_layout.png)

![Trim DAC layout](trim_dac_layout.png)

![VMID divider layout](vmid_div_layout.png)

![Feedback network layout](tia_fb_layout.png)

![Pull-down cell layout](pulldown_layout.png)

![Comparator layout](cal_cmp_layout.png)
