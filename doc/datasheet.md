# tatami-readout channel: datasheet

The channel reads the motional current of a MEMS resonator and turns it into a voltage, for a
timing and sensing chip in SKY130. A transimpedance amplifier (A0 with Rf = 10 kohm) and a
three-op-amp instrumentation amplifier (A1 and A2 with a gain of 5, A3 with a gain of 2) give
100 kohm from the input current to OUT, read against VMID, with at least 1 MHz of bandwidth
into 10 pF. A buffer (A4) makes VMID, the one signal ground that sets the TIA's input, biases
REF, drives the difference stage's reference and is the level OUT is read against. A
beta-multiplier reference biases all five op-amps, which are one cell.

```
 drive ─┬─ Rm ─ Lm ─ Cm ─┐                      resonator (outside the channel)
        └────── Cft ─────┤ IIN
                         ▼
 VMID ──► TIA: A0, Rf 10k ‖ Cf ── TIA_OUT ──► INM ┐
                                                  ├─ INA: A1, A2 (x5), A3 (x2) ──► OUT, 10 pF
 REF (antiphase drive via Cref, biased from VMID) ► INP ┘        ▲ VR
 VMID buffer: divider, A4 ───────────────────────────────────────┴──► VMID pin
 bias: beta multiplier, start-up ── IB0..IB4 ──► A0 .. A4
```

OUT - VMID = 10 (V(REF) - V(TIA_OUT)), which is +100 kohm times the current into IIN when
REF carries no signal. REF takes the antiphase drive through Cref = 5 pF against 1 kohm to
VMID, a replica of the feedthrough (Cref Rref = Cft Rf), so the feedthrough cancels at OUT and
the motional current is left.

## Sources of the figures

Every figure below names its source. Most come from one whole run,
`signoff run signoff/channel.toml` on 2026-12-24, which simulates the drawn core extracted
(the op-amp in all five places, with its parallel fingers merged, and the INA's resistor
array) and the bias cell, Rf with Cf and the VMID divider from their schematics. We call
these "extracted core" below. The datasheet's own benches (supply rejection, THD, the
detected resonance, supply current at the extreme corners) were run on the same netlists
with `signoff sim signoff/channel.toml BENCH --corner ...` (`make psrr`, `make thd`, `make
resonance`). Mismatch at the extreme corners and the output swing come from
benches/crossings.toml, where every cell is simulated from its schematic (`make mismatch`,
`make swing`). Model figures come from the model bench of the whole run.

## Pins

| pin | direction | type | range |
|---|---|---|---|
| VDD | supply | power | 1.62 V to 1.98 V |
| VSS | supply | ground | 0 V |
| IIN | input | current, virtual ground at VMID | 4 uA peak linear, source up to 3 pF, recovers from 40 uA |
| REF | input | voltage, gate of A2 | VMID within 2 mV DC (no DC current), 5 mV peak AC |
| OUT | output | voltage, read against VMID | VMID - 0.68 V to VMID + 0.68 V at 1% compression (ss_cold); see the swing rows |
| VMID | output | voltage, mid-supply | VDD/2, 2 uA AC load at most, next stage's input up to 10 pF |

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
| phase of Zt at 100 kHz | -40, 27, 125 C | -4.81 | -3.39 | -2.29 | deg | extracted core, ac |
| -3 dB bandwidth into 10 pF | -40, 27, 125 C | 1.82 | 2.56 | 3.74 | MHz | extracted core, ac |
| input-referred current noise at 100 kHz | 125 C | 2.90 | 2.95 | 3.02 | pA/rtHz | extracted core, noise |
| offset at the INA input, \|mean\| + 3 sigma | 30 samples a corner | | 4.26 | 4.98 | mV | tt extracted core, ss_cold and ff_hot schematic |
| offset at the INA input, mean - 3 sigma and mean + 3 sigma | 30 samples a corner | -4.87 (ss_cold) | -4.26 and 2.90 | 4.98 (ss_cold) | mV | as above |
| offset drift at the TIA output, \|mean\| + 3 sigma | 30 samples a corner, -40 to 125 C | | 1.16 | 2.53 | uV/C | as above |
| INA CMRR at DC, every sample | 20 samples a corner | 65.0 | 66.7 (least at tt) | | dB | extracted core, cmrr |
| supply current, idle | | 0.664 (ss_cold) | 1.095 | 2.02 (ff_hot) | mA | extracted core, supply |
| THD, 4 uA peak at 100 kHz | tt | | -69.4 | | dB | extracted core, FFT of a 1.6 ms transient (`make thd`) |
| THD, 4 uA peak at 100 kHz | each corner | -77.5 (ff_hot) | -65.7 | -54.8 (ss_cold) | dB | model |
| phase margin, TIA loop | -40, 27, 125 C | 103.2 | 108.7 | | deg | extracted core, loops |
| phase margin, A1 and A2 | -40, 27, 125 C | 61.6 | 69.9 | | deg | extracted core, loops |
| phase margin, A3 into 10 pF | -40, 27, 125 C | 82.6 | 88.3 | | deg | extracted core, loops |
| phase margin, VMID buffer | -40, 27, 125 C | 63.2 | 68.9 | | deg | extracted core, loops |
| reference current after a supply ramp | -40, 27, 125 C | 6.46 | 10.1 | 18.2 | uA | extracted core, startup |
| supply at which the reference fires, 1 ms ramp | -40, 27, 125 C | 0.82 | 0.89 | 1.23 | V | extracted core, startup |
| output swing above VMID, 1% compression | DC, at the corner's temperature | 0.686 (ss_cold) | 0.786 | 0.884 (ff_hot) | V | schematic, swing (`make swing`) |
| output swing below VMID, 1% compression | DC, at the corner's temperature | 0.684 (ss_cold) | 0.888 | 0.963 (ff_hot) | V | schematic, swing (`make swing`) |
| model against transistors, Zt at 100 kHz | each corner | -0.05 | -0.04 | -0.03 | % | model bench |

The transimpedance follows Rf, which moves with the resistor corner and with temperature:
the highest value is at ss_cold (resistors high) at 125 C and the lowest at ff_hot
(resistors low) at -40 C. The bias current, and with it the channel's supply current, rises
with temperature and at the fast corner, because the beta multiplier runs a current of
1/(mu Cox R^2). The specification bounds the supply current at tt only.

The output swing is where OUT falls 1% short of the DC transimpedance times the input
current, from a DC sweep of the current into IIN. Its least, 0.68 V on either side of VMID
at ss_cold, is 6.2 uA of input current there, 1.5 times the linear range of 4 uA peak. With
ff devices at 1.62 V and 125 C it reads 0.718 V above and 0.785 V below VMID.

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

(OUT - VMID)/VDD, ripple on the supply through 1 ohm, no input (extracted core, `make psrr`):

| corner | drive referenced to | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | VSS | -60.3 dB | -12.2 dB | -23.8 dB |
| tt | VMID | -63.0 dB | -32.2 dB | -24.9 dB |
| ss_cold | VSS | -59.0 dB | -12.7 dB | -24.8 dB |
| ss_cold | VMID | -60.9 dB | -33.8 dB | -25.5 dB |
| ff_hot | VSS | -60.9 dB | -11.7 dB | -22.9 dB |
| ff_hot | VMID | -63.9 dB | -30.9 dB | -24.4 dB |

VMID itself carries -6.0 dB of the ripple at 1 kHz, -12.4 dB at 100 kHz and -31.5 dB at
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
| ss_cold, -40 C | -4.81 deg (transistors), -4.99 deg (model) | -4.22 ppm | model |
| ff_hot, 125 C | -2.29 deg (transistors), -2.36 deg (model) | -2.22 ppm | model |

The sweep covers +-100 ppm in 2001 steps, with the feedthrough (Cft = 0.5 pF) and its
replica on REF. The model's sweep takes 2.0 ms at tt (sweep_ms of the model bench), against 0.62 s of
ngspice analysis for the same sweep of the transistor channel at tt (`make resonance`),
about 310 times as long. A fixed phase error is a fixed frequency offset, so it can be calibrated out with the
resonator's characterisation; its spread over corners is 2 ppm.

![Phase near resonance at Q = 10,000](resonance.png)

## Model

The model (`python3 -m model`, README, Model) takes its parameters from block simulations
at each corner in the same run and is compared with the transistor channel there. Its figures
from the whole run, beside the transistors' (extracted core):

| figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| Zt at 100 kHz (kohm) | 99.82 | 99.85 | 109.51 | 109.56 | 90.92 | 90.95 |
| phase at 100 kHz (deg) | -3.50 | -3.39 | -4.99 | -4.81 | -2.36 | -2.29 |
| bandwidth (MHz) | 2.39 | 2.56 | 1.70 | 1.82 | 3.49 | 3.74 |
| noise at 100 kHz (pA/rtHz) | 2.67 at 27 C | | 2.35 at -40 C | | 3.03 at 125 C | 3.02 at 125 C |
| offset, \|mean\| + 3 sigma (mV) | 4.04 | 4.26 | 4.34 | 4.98 (schematic) | 3.70 | 4.40 (schematic) |
| THD at 4 uA peak (dB) | -65.7 | -69.4 | -54.8 | | -77.5 | |

The model's bandwidth reads 5% to 7% low. Each op-amp is a Norton source into its own load,
taken in the differential mode for A1 and A2, and each stage's loop comes out about 1% too
weak at 3 MHz. The model's THD sums the harmonics of the four op-amps in phase, which is the
worst case, and reads 3.7 dB worse than the transistors' FFT at tt. The noise is the
transistors' within 0.3% where both were run at the same temperature. The model's offset is
from 32 op-amp followers and the transistors' from 30 channels, so the two are separate
draws of the same spread.

## Layout

| cell | area | size | checks |
|---|---|---|---|
| opamp | 11434 um^2 | 76.5 um x 149.5 um | DRC (Magic, KLayout), LVS and extraction in `signoff run signoff/opamp.toml` |
| ina_res | 8707 um^2 | 84.2 um x 103.1 um | the same in `signoff run signoff/ina_res.toml` |
| bias | 4730 um^2 | 136.7 um x 34.6 um | drawn for the op-amp's own sign-off; the channel simulates its schematic |

The op-amp's input pair is common-centroid and interdigitated with dummies and a guard ring,
and the folding sources and the mirror are interdigitated. The INA's array places every
resistor of one ratio about one centre, with a dummy at each end.

![Op-amp layout](opamp_layout.png)

![INA resistor array layout](ina_res_layout.png)
