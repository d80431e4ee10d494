# Crossings, overload and mismatch at the extremes

The channel is signed off at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). We also run it where
process, supply, temperature and the passive corners cross in other ways, overload it, and
take its mismatch to the two extremes. These runs sit outside CI in benches/crossings.toml,
a configuration of its own that `signoff sim` reads, with the corners below. It does not
include the locked limits, so the locked corners are repeated in it for the overload and
mismatch runs.

| corner | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold_rc_nominal | ss | 1.62 V | -40 C | nominal |
| ff_hot_vdd_low | ff | 1.62 V | 125 C | nominal |
| ff_hot_rc_high | ff | 1.62 V | 125 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ss_hot_rc_low | ss | 1.62 V | 125 C | low |
| tt_vdd_low | tt | 1.62 V | 27 C | nominal |
| tt_vdd_high | tt | 1.98 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 125 C | low |

The first six crossings are the ones that the plan asks for. ss_hot_rc_low was added
when an exploratory run showed it as the hardest case for the op-amp's bias devices. The
kit refuses a tt corner with res or cap keys, so the supply crossings at tt keep
nominal passives. Every figure in this note comes from the schematic, run on 2026-12-24
after the op-amp took its final compensation (Rz 3 kohm, six Miller plates). The
configuration keeps every cell on its schematic, so the device probes of the margins and
tail benches work.

## Crossings

`make crossings` runs every block bench, the op-amp's open-loop bench, the margins bench
and the channel's ac, func and loops benches at tt and the six crossings. It runs
`signoff sim -j 2 benches/crossings.toml bias tia ina vmid tail_margin opamp margins ac func loops --corner tt,ss_cold_rc_nominal,ff_hot_vdd_low,ff_hot_rc_high,ss_cold_rc_low,tt_vdd_low,tt_vdd_high`
and every figure below comes from that run on the schematic. The configuration holds the
specification's limits on the channel's figures as rows, so signoff's row lines report a
miss as a miss. Block figures are held by hand to the Budgets section of tatami-readout
architecture.

The block benches are plain decks, each with the block, its bias cell and its next stage.
They print the guards that apply to them and are voided as the channel benches are. The
tia bench holds all three, ina and vmid the reference current and V(VMID) - VDD/2, and
bias and tail_margin the reference current alone. The opamp and margins benches are used
as they stand.

| bench | contents | figures |
|---|---|---|
| bias | bias cell, one op-amp's IB pin on each output | ib0_ua to ib4_ua, icell_ua (the cell's whole draw), icore_ua (less the outputs) |
| tia | TIA, bias, VMID buffer, resonator at IIN, A1's input as a follower | zt_kohm, zt_phase_deg, bw_mhz |
| ina | INA, bias, VMID buffer, inputs through 1 kohm, 10 pF on OUT | gain, gain_err_pct, bw_mhz |
| vmid | VMID buffer, divider, bias, 10 pF on VMID | vmid_err_pct, zout_100k_ohm, zout_peak_ohm, zout_peak_mhz |
| tail_margin | bias and one op-amp as a follower, input at VDD/2 - 0.1 V | tail_vds_mv, tail_vdsat_mv, tail_margin_mv |
| opamp | op-amp open loop into 10 kohm and 10 pF | a0_db, gbw_mhz, pm_deg |
| margins | the channel, every MOSFET of the five op-amps | margin_a0_mv to margin_a4_mv, margin_mv |

### Channel

| corner | zt_kohm (75 to 125) | bw_mhz (>= 1) | func zt_kohm | out_peak_v | pm_tia | pm_ina_a1, a2 | pm_ina_a3 | pm_vmid (>= 55) |
|---|---|---|---|---|---|---|---|---|
| tt | 99.8 | 1.71 | 99.8 | 0.398 | 108.3 | 72.3 | 98.6 | 75.0 |
| ss_cold_rc_nominal | 96.3 | 1.63 | 96.3 | 0.384 | 100.8 | 74.4 | 95.9 | 68.5 |
| ff_hot_vdd_low | 106.4 | 1.62 | 106.5 | 0.425 | 109.5 | 72.6 | 99.2 | 76.8 |
| ff_hot_rc_high | 120.9 | 1.15 | 121.0 | 0.482 | 112.2 | 77.2 | 103.0 | 78.7 |
| ss_cold_rc_low | 82.2 | 2.39 | 82.3 | 0.328 | 97.9 | 69.8 | 91.5 | 66.8 |
| ss_hot_rc_low | 89.5 | 2.64 | 89.6 | 0.357 | 106.1 | 65.1 | 88.9 | 75.5 |
| tt_vdd_low | 99.8 | 1.66 | 99.8 | 0.398 | 106.0 | 73.2 | 97.7 | 73.1 |
| tt_vdd_high | 99.8 | 1.76 | 99.9 | 0.398 | 109.9 | 71.4 | 99.1 | 76.5 |

Every row of the specification is met at every crossing. The crossing ff_hot_rc_high (ff,
1.62 V, 125 C, res and cap high) is harder than any locked corner for two figures. For
comparison, the locked extremes were run at -40, 27 and 125 C with
`signoff sim -j 2 benches/crossings.toml ac --corner ss_cold,ff_hot --at temp=-40,27,125`
(schematic), which gives 119.1 kohm at ss_cold and 125 C and 1.18 MHz at ss_cold and
-40 C as the worst. At ff_hot_rc_high the transimpedance of 120.9 kohm leaves 3.3% to the
125 kohm limit, and the bandwidth is 1.15 MHz. The high resistors raise Rf and the high
capacitors raise Cf and Cc, while the bias current falls with the high resistors, so
every pole of the path moves down at once. Both bandwidths are below the 1.64 MHz that
the bandwidth budget expects at its worst. At 1.62 V, OUT swings 0.482 V peak at
ff_hot_rc_high, which leaves VMID - 0.482 V = 0.328 V against the 0.2 V floor before
offset. The smallest phase margins are at ss_cold_rc_low, where the bias current is
highest and the capacitors are low, and all are above the 60 deg goal.

### Blocks

| corner | ib0 (uA) | ib4 (uA) | icell (uA) | TIA zt (kohm) | TIA bw (MHz, >= 4) | INA gain error (%, 0.5) | INA bw (MHz) | VMID error (%) | VMID zout at 100 kHz (ohm) | VMID zout peak (ohm at MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.14 | 5.07 | 55.8 | 10.00 | 4.83 | -0.21 | 1.83 | 0.001 | 12.1 | 734 at 16.8 |
| ss_cold_rc_nominal | 8.06 | 4.03 | 44.3 | 9.65 | 4.97 | -0.24 | 1.71 | 0.002 | 14.5 | 891 at 13.3 |
| ff_hot_vdd_low | 12.42 | 6.22 | 68.3 | 10.67 | 4.52 | -0.24 | 1.73 | 0.000 | 13.2 | 737 at 16.8 |
| ff_hot_rc_high | 9.60 | 4.81 | 52.8 | 12.14 | 3.43 | -0.40 | 1.22 | 0.001 | 23.0 | 916 at 12.6 |
| ss_cold_rc_low | 10.75 | 5.38 | 59.1 | 8.24 | 6.81 | -0.15 | 2.52 | 0.002 | 7.9 | 705 at 17.8 |
| ss_hot_rc_low | 19.65 | 9.83 | 107.9 | 8.96 | 6.41 | -0.14 | 2.91 | 0.001 | 5.6 | 517 at 26.6 |
| tt_vdd_low | 9.91 | 4.96 | 54.5 | 10.00 | 4.82 | -0.23 | 1.76 | 0.002 | 13.2 | 784 at 15.0 |
| tt_vdd_high | 10.36 | 5.18 | 57.1 | 10.00 | 4.84 | -0.19 | 1.89 | 0.000 | 11.2 | 690 at 17.8 |

The four outputs for A0 to A3 carry the same current to four digits, so only ib0 is
listed. The bias cell draws 55.8 uA at tt against its 70 uA, and 68.3 uA at
ff_hot_vdd_low and 125 C, where the datasheet gives it. The INA bandwidth is that of the
input stage and the difference stage in cascade. The budgets of 2.4 MHz and 4 MHz for the
two stages give 1.9 MHz in cascade, which only ss_cold_rc_low meets since the sixth
Miller plate (1.83 MHz at tt). The VMID buffer's output impedance peaks near 13 MHz to 18 MHz with the
next stage's 10 pF, and its loop keeps 66.8 deg or more in the loops bench.

| corner | a0_db (>= 80) | gbw_mhz (>= 12) | pm_deg | least margin (mV, >= 50) | where |
|---|---|---|---|---|---|
| tt | 87.0 | 33.7 | 72.3 | 86.4 | A4 mir_n |
| ss_cold_rc_nominal | 85.2 | 26.3 | 76.0 | 71.7 | A0 to A3 fold_p |
| ff_hot_vdd_low | 84.3 | 33.3 | 72.6 | 101.5 | A4 mir_n |
| ff_hot_rc_high | 83.3 | 25.0 | 78.2 | 90.1 | A4 mir_n |
| ss_cold_rc_low | 86.6 | 35.8 | 70.9 | 69.9 | A0 to A3 fold_p |
| ss_hot_rc_low | 84.5 | 51.7 | 64.4 | 7.7 | A0 to A3 ncas_source |
| tt_vdd_low | 85.5 | 30.6 | 73.9 | 88.8 | A4 mir_n |
| tt_vdd_high | 88.2 | 36.6 | 70.8 | 84.4 | A4 mir_n |

The least margin is taken over every MOSFET of the five op-amps at the operating point
with no signal. The device that sets it was read from the bench's margins.txt.

At ss_hot_rc_low the 50 mV margin is missed. The reference runs at 19.7 uA there, twice
its tt value, so the ncas diode stands at 1.19 V and its PMOS current source keeps 7.7 mV
above its Vdsat at 1.62 V. Every PMOS on pbias has the same 0.42 V of Vdsat, so the source
can't be made easier, and the ncas diode can't be made lower without taking the mirror
below 50 mV when cold (70 mV at tt and ff_hot, -40 C). The signal path keeps its margins
there (mirror 244 mV, NMOS cascodes 144 mV) and every row of the specification is met. The
miss is listed in signoff/pending.

### Margins at the locked corners

The margins bench was also run at the three locked corners at -40, 27 and 125 C with
`signoff sim -j 2 benches/crossings.toml margins --corner tt,ss_cold,ff_hot --at temp=-40,27,125`
(schematic). Every MOSFET of the five op-amps keeps the 50 mV that the op-amp budget asks.

| corner | -40 C | 27 C | 125 C | tightest |
|---|---|---|---|---|
| tt | 70.4 mV | 86.4 mV | 110.5 mV | A4 mir_n |
| ss_cold | 73.4 mV | 87.1 mV | 98.9 mV | fold_p |
| ff_hot | 70.1 mV | 89.3 mV | 120.7 mV | A4 mir_n |

A4 runs on half the bias current of A0 to A3, so its mirror sits closest to the edge when
cold. The NMOS cascodes, which had 185 mV less than their Vdsat at ff_hot and 125 C before
the cascode bias was redesigned, now keep 130 mV or more there.

## Tail margin

The tail device must stay 100 mV above its Vdsat with the op-amp's inputs at
VMID - 0.1 V, the lowest input of the channel, at ss, 1.62 V and -40 C. The tail_margin
bench holds one op-amp as a follower with its input at VDD/2 - 0.1 V and reads vds and
vdsat of the tail from the schematic's device probes. `make overload` runs it at the two
extremes and `make crossings` at the rest (schematic).

| corner | tail current (uA) | vds (mV) | vdsat (mV) | margin (mV, >= 100) | status |
|---|---|---|---|---|---|
| ss_cold | 47.7 | 184.4 | 52.5 | 132.0 | met |
| ff_hot | 143.6 | 451.6 | 116.1 | 335.5 | met |
| tt | 78.0 | 315.2 | 75.2 | 240.0 | met |
| ss_cold_rc_nominal | 59.5 | 178.0 | 56.0 | 122.0 | met |
| ff_hot_vdd_low | 96.2 | 312.1 | 102.2 | 209.9 | met |
| ff_hot_rc_high | 74.5 | 323.9 | 94.5 | 229.4 | met |
| ss_cold_rc_low | 79.3 | 169.4 | 61.2 | 108.2 | met |
| ss_hot_rc_low | 150.8 | 249.5 | 120.7 | 128.8 | met |
| tt_vdd_low | 75.1 | 237.7 | 74.7 | 163.0 | met |
| tt_vdd_high | 80.6 | 393.2 | 75.7 | 317.5 | met |

The margin is smallest at ss_cold_rc_low, where the low resistors raise the tail current
by two thirds over ss_cold at the same supply and temperature. It holds there by 8 mV.

## Mismatch at the extremes

The offset and drift rows are judged at tt. For the datasheet's minimum and maximum,
`make mismatch` runs both benches with 30 fixed-seed samples at ss_cold and at ff_hot,
one corner a run. signoff sim draws mismatch only for rows that carry samples, so
benches/crossings.toml holds offset and drift rows with 30 samples and the 3 sigma
statistic. Each row line then gives mean - 3 sigma and mean + 3 sigma, and the larger in
magnitude is |mean| + 3 sigma. The runs are
`signoff sim -j 2 benches/crossings.toml offset drift --corner ss_cold --samples 30` and the
same with `--corner ff_hot` (schematic).

| figure | corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | \|mean\| + 3 sigma | limit | status |
|---|---|---|---|---|---|---|---|---|
| offset at the INA input | ss_cold | 0.28 mV | 1.26 mV | -3.52 mV | 4.07 mV | 4.07 mV | 15 mV | met |
| offset at the INA input | ff_hot | 0.30 mV | 1.17 mV | -3.22 mV | 3.82 mV | 3.82 mV | 15 mV | met |
| drift at the TIA output | ss_cold | 0.07 uV/C | 0.20 uV/C | -0.53 uV/C | 0.67 uV/C | 0.67 uV/C | 20 uV/C | met |
| drift at the TIA output | ff_hot | 0.10 uV/C | 0.38 uV/C | -1.03 uV/C | 1.23 uV/C | 1.23 uV/C | 20 uV/C | met |

The drift bench sets its own temperatures (-40 C and 125 C), so at each corner it holds the
corner's process, supply and passives across the whole range.

## Overload

The overload bench (benches/overload.sp) is the func bench's channel and resonator, with
4 uA peak of motional current at f0 and Q = 50, and REF from the antiphase drive. After
1 ms of settling, a second source beside the resonator adds 36 uA peak at 100 kHz into IIN
for 20 us, in phase with the motional current, so IIN carries 40 uA peak. The source has
1 Mohm (returned to VMID, so that it draws no DC current) in parallel with 2 pF. The
burst does not pass through the motional branch, which at Q = 50 would let it decay over
159 us. Note that IIN then sees 4.5 pF in all, more than the 3 pF of the interface.

OUT must come back within 1% of its settled amplitude within 20 us of the burst's end.
We take the settled amplitude and its sinusoid from the ten cycles before the burst. The
recovery time runs from the burst's end to the last sample of OUT that lies more than 1%
of that amplitude away from the sinusoid. The amplitude error is taken over the cycle that
ends 20 us after the burst. The motional current's own change over the same cycle is
printed beside it, because the resonator is still settling by about 0.1% there.

The bench also reads the currents of the eight folding cascodes (casp_p and casp_n of A0
to A3). It prints the least of them over the ten cycles before the burst, the least
during the burst, and the time after the burst's end until every cascode carries at least
half of its own least current from before.

Run with `make overload`, which runs
`signoff sim -j 2 benches/crossings.toml overload tail_margin --corner ss_cold,ff_hot`
(schematic).

| corner | settled amplitude | OUT - VMID peak in the burst | V(IIN) - V(VMID) peak in the burst | recovery | amplitude error 20 us after | motional current change | status |
|---|---|---|---|---|---|---|---|
| ss_cold, -40 C | 0.436 V | 0.793 V | 4.78 mV | 1.46 us | +0.10% | +0.10% | met |
| ff_hot, 125 C | 0.363 V | 0.969 V | 1.74 mV | 0.18 us | +0.10% | +0.10% | met |

| corner | least cascode current before | least in the burst | cascodes back after |
|---|---|---|---|
| ss_cold, -40 C | 3.61 uA | 0 | 1.36 us |
| ff_hot, 125 C | 16.9 uA | 0 | 0.05 us |

The same bench was run once at tt and three crossings with
`signoff sim -j 2 benches/crossings.toml overload --corner ff_hot_rc_high,ss_cold_rc_low,ff_hot_vdd_low,tt`
(schematic). It is not part of `make overload`.

| corner | settled amplitude | OUT - VMID peak in the burst | V(IIN) - V(VMID) peak | recovery | amplitude error 20 us after | least cascode current before | cascodes back after | status |
|---|---|---|---|---|---|---|---|---|
| tt | 0.398 V | 0.892 V | 3.08 mV | 0.72 us | +0.11% | 8.13 uA | 0.62 us | met |
| ff_hot_rc_high | 0.482 V | 0.799 V | 5.23 mV | 0.92 us | +0.09% | 7.30 uA | 0.82 us | met |
| ss_cold_rc_low | 0.328 V | 0.802 V | 3.28 mV | 0.73 us | +0.10% | 7.11 uA | 0.44 us | met |
| ff_hot_vdd_low | 0.424 V | 0.794 V | 3.30 mV | 0.51 us | +0.11% | 9.99 uA | 0.31 us | met |

OUT clips at every corner during the burst, while the TIA's summing node stays within
5.3 mV of VMID. A0 therefore holds its loop and only the INA saturates. The amplitude error
20 us after the burst equals the resonator's own settling, so the channel adds no error
that the run resolves.

Every folding cascode cuts off during the burst, as expected where the folding source
carries less than the tail current, and all are back within 1.36 us. On these figures
the op-amp's folding current as it stands is enough for recovery at every corner run,
with at least 18 us to spare. Note that at ss_cold the cascodes carry only 3.61 uA at
their least with the 4 uA signal, against 8.13 uA at tt, which is the thinnest margin that
the folding current leaves.

## Misses

No row of the specification is missed at any crossing, in overload or in mismatch at the
extremes. The following figures miss a budget in the Budgets section of tatami-readout
architecture, on the schematic. The first three are at ff_hot_rc_high (ff, 1.62 V, 125 C,
res and cap high).

- TIA closed-loop bandwidth 3.43 MHz against the budget's 4 MHz (tia bench).
- INA bandwidth 1.22 MHz against the 1.9 MHz that the two stage budgets give in cascade
  (ina bench). The INA misses that at every corner of the table but the two with low
  resistors (1.83 MHz at tt).
- Channel bandwidth 1.15 MHz against the 1.64 MHz that the bandwidth budget expects at
  its worst (ac bench). The specification's 1 MHz is met.
- Channel bandwidth 1.18 MHz at the locked corner ss_cold and -40 C, against the same
  1.64 MHz (ac bench), and 1.15 MHz there with the core extracted (signoff run).
- The op-amp's ncas current source at 7.7 mV above its Vdsat at ss_hot_rc_low, against
  the 50 mV of the op-amp budget (margins bench).

The six Miller plates that hold every loop at 60 deg on the drawn op-amp cost the
bandwidth (doc/failures.md). The misses are listed in signoff/pending.

## Supply rejection

Every bench references the drive to VMID, both the resonator's far end and the antiphase
drive that feeds REF, as the interface table of tatami-readout architecture asks. With the
drive referenced to VSS, a ripple on VMID sees the TIA's noise gain 1 + Rf/Zs while REF
follows VMID with a gain of 1, so it reaches OUT with a gain of 10 Rf/Zs. At resonance Zs
is Rm and that gain is 1. The change moved no figure of the ac and func benches at tt by
more than 0.2% (`signoff sim signoff/channel.toml ac --corner tt --schematic`, the same
for func, before and after).

The psrr bench (benches/psrr.sp) is the channel bench with an AC ripple of 1 on the supply
behind its 1 ohm, Q = 1000 and no input. One deck makes two AC runs, with the drive's
return tied to VSS and then to VMID, and prints (OUT - VMID)/VDD in dB at 1 kHz, 100 kHz and
1 MHz for each. It also prints VMID's own ripple, V(VMID)/VDD. `make psrr` runs it at tt,
ss_cold and ff_hot (schematic).

| corner | drive | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | VSS | -62.1 dB | -12.2 dB | -25.0 dB |
| tt | VMID | -66.4 dB | -33.7 dB | -26.1 dB |
| ss_cold | VSS | -61.9 dB | -12.8 dB | -26.8 dB |
| ss_cold | VMID | -65.9 dB | -36.3 dB | -27.5 dB |
| ff_hot | VSS | -62.1 dB | -11.7 dB | -23.6 dB |
| ff_hot | VMID | -66.4 dB | -31.8 dB | -25.1 dB |
| tt | V(VMID)/VDD | -6.0 dB | -12.4 dB | -31.6 dB |
| ss_cold | V(VMID)/VDD | -6.0 dB | -13.8 dB | -33.7 dB |
| ff_hot | V(VMID)/VDD | -6.0 dB | -11.1 dB | -29.6 dB |

Referencing the drive to VMID gains 20 dB to 24 dB at 100 kHz. Away from resonance Zs is that
of the resonator's capacitors, so the reference matters little at 1 kHz and 1 MHz.

What is left at 100 kHz still comes largely from VMID's ripple, because Cp returns IIN to
VSS and the TIA gives VMID's ripple a noise gain of 1 + s Rf Cp (0.13 at OUT for each volt
on VMID). A one-off run of the psrr deck at tt with 1 uF in place of the next stage's 10 pF
on VMID (schematic) read -41.5 dB at 100 kHz with the drive on VMID, and an unchanged
-26.7 dB at 1 MHz, where the op-amps' own supply rejection sets the figure.

VMID carries half of the supply's ripple at 1 kHz at every corner, since the divider's
filter does not act yet. The channel rejects it because OUT is read against VMID, but a
next stage that takes the VMID pin as its reference sees it. A lower filter pole in the
VMID divider would mend this and the 100 kHz figure together. It is not made here.

## Long transistor runs

These runs sit outside CI and take the channel at tt on the schematic, since the benches are
in benches/crossings.toml, which keeps every cell on its schematic.

### Harmonic distortion

The thd bench (benches/thd.sp) is the func bench's set-up, with Q = 50, 4 uA peak of
motional current at 100 kHz and REF from the antiphase drive. It runs 1.6 ms with a 10 ns
step and keeps the last 210 us. The measurement resamples OUT - VMID at 256 points a cycle
over the last 20 whole cycles and takes harmonics 2 to 9 over the fundamental. Halving the
step to 5 ns moved no harmonic by more than 0.01 dB. The largest bin between the harmonics
lies next to the fundamental, where the resonator's settling leaks.

| figure | tt (`make thd`, schematic) |
|---|---|
| thd_db | -66.2 dB |
| out_amp_v | 0.399 V |
| h2_db, h3_db | -66.6 dB, -76.3 dB |
| floor_db | -95.3 dB |
| ngspice analysis time | 88 s |

The second harmonic dominates. The THD row of the specification (-50 dB at most) judges the
model, and the transistors read 16 dB below it at tt.

### Detected resonance

The resonance bench (benches/resonance.sp) drives the channel at tt with the resonator at
Q = 10,000, vdrv at ac 1 and vdrvb at ac -1, both referenced to VMID, and sweeps
`lin 2001 99990 100010` (0.1 ppm a step). The measurement finds where the phase of
OUT - VMID against the drive's source voltage falls through zero, linearly between points,
and compares it with the resonator's own f0, 100 kHz from its w0.

| figure | tt (`make resonance`, schematic) |
|---|---|
| f0_hz | 99999.59 Hz |
| f0_err_ppm | -4.06 ppm |
| slope_deg_per_hz | -11.37 deg/Hz |
| ngspice analysis time | 0.49 s |

The error is the channel's own phase at 100 kHz. The transimpedance lags by 4.64 deg there
(ac bench, tt), and the crossing moves to where the resonator's current leads by as much,
tan(4.64 deg)/(2 Q) below f0, which is -4.09 ppm for the Q of 9925 that the slope gives.
