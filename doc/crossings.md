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
nominal passives. Every figure from here to the Misses section comes from the schematic,
run on 2026-12-24 with the op-amp as it now stands (26 uA in each cascode branch at tt,
Rz 3.2 kohm, three Miller plates of 26.4 um, the mirror on nfet_01v8_lvt). The
configuration keeps every cell on its schematic, so the device probes of the margins and
tail benches work.

## Crossings

`make crossings` runs every block bench, the op-amp's open-loop bench, the margins bench
and the channel's ac, func and loops benches at tt and the six crossings. It runs
`signoff sim -j 2 benches/crossings.toml bias tia ina vmid tail_margin opamp margins ac func loops --corner tt,ss_cold_rc_nominal,ff_hot_vdd_low,ff_hot_rc_high,ss_cold_rc_low,ss_hot_rc_low,tt_vdd_low,tt_vdd_high`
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
| tt | 99.9 | 2.65 | 99.9 | 0.399 | 110.5 | 72.8 | 88.3 | 69.6 |
| ss_cold_rc_nominal | 96.4 | 2.58 | 96.4 | 0.385 | 103.2 | 74.2 | 86.5 | 64.5 |
| ff_hot_vdd_low | 106.5 | 2.50 | 106.6 | 0.426 | 111.7 | 73.0 | 89.0 | 71.4 |
| ff_hot_rc_high | 121.1 | 1.78 | 121.2 | 0.484 | 112.4 | 79.0 | 92.7 | 74.1 |
| ss_cold_rc_low | 82.3 | 3.76 | 82.3 | 0.329 | 102.0 | 68.4 | 81.9 | 61.3 |
| ss_hot_rc_low | 89.5 | 3.99 | 89.6 | 0.358 | 110.8 | 63.0 | 81.0 | 68.1 |
| tt_vdd_low | 99.8 | 2.59 | 99.9 | 0.399 | 108.0 | 73.5 | 87.7 | 68.2 |
| tt_vdd_high | 99.9 | 2.70 | 99.9 | 0.399 | 112.7 | 72.2 | 88.8 | 70.9 |

Every row of the specification is met at every crossing. The crossing ff_hot_rc_high (ff,
1.62 V, 125 C, res and cap high) is harder than any locked corner for two figures. For
comparison, the locked extremes were run at -40, 27 and 125 C with
`signoff sim -j 2 benches/crossings.toml ac --corner ss_cold,ff_hot --at temp=-40,27,125`
(schematic), which gives 119.3 kohm at ss_cold and 125 C and 1.88 MHz at ss_cold and
-40 C as the worst. At ff_hot_rc_high the transimpedance of 121.1 kohm leaves 3.1% to the
125 kohm limit, and the bandwidth is 1.78 MHz. The high resistors raise Rf and the high
capacitors raise Cf and Cc, while the bias current falls with the high resistors, so
every pole of the path moves down at once. Both bandwidths are above the 1.64 MHz that
the bandwidth budget expects at its worst. At 1.62 V, OUT swings 0.484 V peak at
ff_hot_rc_high, which leaves VMID - 0.484 V = 0.326 V against the 0.2 V floor before
offset. The smallest phase margins are those of A4 at ss_cold_rc_low, where the capacitors
are low, and of A1 and A2 in common mode at ss_hot_rc_low, where the bias current is
highest. All are above the 60 deg goal.

### Blocks

| corner | ib0 (uA) | ib4 (uA) | icell (uA) | TIA zt (kohm) | TIA bw (MHz, >= 4) | INA gain error (%, 0.5) | INA bw (MHz) | VMID error (%) | VMID zout at 100 kHz (ohm) | VMID zout peak (ohm at MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.14 | 5.07 | 55.8 | 10.00 | 5.59 | -0.13 | 3.08 | 0.001 | 7.9 | 699 at 17.8 |
| ss_cold_rc_nominal | 8.06 | 4.03 | 44.3 | 9.65 | 5.79 | -0.16 | 2.91 | 0.003 | 9.3 | 838 at 15.0 |
| ff_hot_vdd_low | 12.42 | 6.22 | 68.3 | 10.67 | 5.24 | -0.16 | 2.91 | 0.002 | 8.6 | 704 at 16.8 |
| ff_hot_rc_high | 9.60 | 4.81 | 52.8 | 12.14 | 4.02 | -0.22 | 2.03 | 0.002 | 15.0 | 888 at 12.6 |
| ss_cold_rc_low | 10.75 | 5.38 | 59.1 | 8.24 | 7.84 | -0.13 | 4.35 | 0.003 | 5.1 | 656 at 21.1 |
| ss_hot_rc_low | 19.65 | 9.83 | 107.9 | 8.96 | 7.25 | -0.14 | 5.04 | 0.002 | 3.7 | 473 at 29.9 |
| tt_vdd_low | 9.91 | 4.96 | 54.5 | 10.00 | 5.59 | -0.15 | 2.98 | 0.002 | 8.6 | 748 at 16.8 |
| tt_vdd_high | 10.36 | 5.18 | 57.1 | 10.00 | 5.60 | -0.12 | 3.18 | 0.001 | 7.3 | 657 at 18.8 |

The four outputs for A0 to A3 carry the same current to four digits, so only ib0 is
listed. The bias cell draws 55.8 uA at tt against its 70 uA, and 68.3 uA at
ff_hot_vdd_low and 125 C, where the datasheet gives it. The INA bandwidth is that of the
input stage and the difference stage in cascade. The budgets of 2.4 MHz and 4 MHz for the
two stages give 1.9 MHz in cascade, which every crossing meets (2.03 MHz at
ff_hot_rc_high). The TIA meets its 4 MHz everywhere, by 0.4% at ff_hot_rc_high, where Rf
and Cf are both high. The VMID buffer's output impedance peaks near
13 MHz to 30 MHz with the next stage's 10 pF, and its loop keeps 61.3 deg or more in the
loops bench.

| corner | a0_db (>= 80) | gbw_mhz (>= 12) | pm_deg | least margin (mV, >= 50) | where |
|---|---|---|---|---|---|
| tt | 85.3 | 41.9 | 69.9 | 82.9 | A4 mir_n |
| ss_cold_rc_nominal | 83.3 | 34.1 | 73.5 | 71.3 | A0 to A3 fold_p |
| ff_hot_vdd_low | 82.4 | 41.2 | 69.3 | 84.5 | A4 mir_n |
| ff_hot_rc_high | 81.4 | 29.7 | 77.8 | 75.9 | A4 mir_n |
| ss_cold_rc_low | 84.9 | 47.9 | 66.2 | 69.5 | A0 to A3 fold_p |
| ss_hot_rc_low | 82.1 | 68.2 | 55.3 | 54.8 | A0 to A3 ncas_source |
| tt_vdd_low | 83.9 | 38.4 | 71.5 | 82.2 | A4 mir_n |
| tt_vdd_high | 86.5 | 45.2 | 68.4 | 83.6 | A4 mir_n |

The least margin is taken over every MOSFET of the five op-amps at the operating point
with no signal. The device that sets it was read from the bench's margins.txt. The pm_deg
column is that of the op-amp alone as a follower into 10 kohm and 10 pF, which is none of
the channel's loops. The loops bench gives those.

At ss_hot_rc_low the reference runs at 19.7 uA, twice its tt value, and the ncas diode
stands at 1.14 V. Its PMOS current source keeps 54.8 mV above its Vdsat of 0.42 V there,
the least of any crossing. The signal path keeps more (folding sources 96 mV, the NMOS
cascode on the mirror's diode side 96 mV, the mirror 210 mV).

### Margins at the locked corners

The margins bench was also run at the three locked corners at -40, 27 and 125 C with
`signoff sim -j 2 benches/crossings.toml margins --corner tt,ss_cold,ff_hot --at temp=-40,27,125`
(schematic). Every MOSFET of the five op-amps keeps the 50 mV that the op-amp budget asks.

| corner | -40 C | 27 C | 125 C | tightest |
|---|---|---|---|---|
| tt | 72.2 mV | 82.9 mV | 98.4 mV | A4 mir_n |
| ss_cold | 72.9 mV | 84.6 mV | 99.0 mV | A0 to A3 fold_p (-40 C), A4 mir_n |
| ff_hot | 71.7 mV | 84.5 mV | 100.3 mV | A4 mir_n, A0 to A3 casn_n (125 C) |

A4 runs on half the bias current of A0 to A3, so its mirror sits closest to the edge
wherever the folding sources leave more.

## Tail margin

The tail device must stay 100 mV above its Vdsat with the op-amp's inputs at
VMID - 0.1 V, the lowest input of the channel, at ss, 1.62 V and -40 C. The tail_margin
bench holds one op-amp as a follower with its input at VDD/2 - 0.1 V and reads vds and
vdsat of the tail from the schematic's device probes. `make overload` runs it at the two
extremes and `make crossings` at the rest (schematic).

| corner | tail current (uA) | vds (mV) | vdsat (mV) | margin (mV, >= 100) | status |
|---|---|---|---|---|---|
| ss_cold | 33.0 | 194.6 | 52.5 | 142.2 | met |
| ff_hot | 99.0 | 468.3 | 116.1 | 352.2 | met |
| tt | 53.8 | 327.9 | 75.2 | 252.7 | met |
| ss_cold_rc_nominal | 41.1 | 188.4 | 56.0 | 132.4 | met |
| ff_hot_vdd_low | 66.4 | 328.5 | 102.3 | 226.2 | met |
| ff_hot_rc_high | 51.4 | 340.0 | 94.5 | 245.5 | met |
| ss_cold_rc_low | 54.8 | 180.1 | 61.3 | 118.8 | met |
| ss_hot_rc_low | 104.2 | 266.2 | 120.8 | 145.4 | met |
| tt_vdd_low | 51.9 | 250.4 | 74.7 | 175.7 | met |
| tt_vdd_high | 55.6 | 405.9 | 75.8 | 330.2 | met |

The margin is smallest at ss_cold_rc_low, where the low resistors raise the tail current
by two thirds over ss_cold at the same supply and temperature. It holds there by 18.8 mV.

## Mismatch at the extremes

The offset, drift and trim rows are judged at tt. For the datasheet's minimum and maximum,
`make mismatch` runs the offset, drift and trim benches with 30 fixed-seed samples at
ss_cold and at ff_hot, one corner a run. signoff sim draws mismatch only for rows that carry
samples, so benches/crossings.toml holds offset, drift, trim_residual and trim_drift rows with
30 samples and the 3 sigma statistic. Each row line then gives mean - 3 sigma and
mean + 3 sigma, and the larger in magnitude is |mean| + 3 sigma. The runs are
`signoff sim -j 4 benches/crossings.toml offset drift trim --corner ss_cold --samples 30` and
the same with `--corner ff_hot` (schematic, with the trim DAC and the pull-down cell in the
channel), on 2026-12-24.

| figure | corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | \|mean\| + 3 sigma | limit | status |
|---|---|---|---|---|---|---|---|---|
| offset at the INA input | ss_cold | -0.51 mV | 1.52 mV | -5.06 mV | 4.03 mV | 5.06 mV | 15 mV | met |
| offset at the INA input | ff_hot | -0.48 mV | 1.35 mV | -4.52 mV | 3.55 mV | 4.52 mV | 15 mV | met |
| drift at the TIA output | ss_cold | -0.03 uV/C | 0.31 uV/C | -0.97 uV/C | 0.92 uV/C | 0.97 uV/C | 20 uV/C | met |
| drift at the TIA output | ff_hot | -0.02 uV/C | 0.83 uV/C | -2.51 uV/C | 2.47 uV/C | 2.51 uV/C | 20 uV/C | met |
| trimmed offset at the INA input | ss_cold | -0.048 mV | 0.028 mV | -0.131 mV | 0.034 mV | 0.131 mV | 0.2 mV | met |
| trimmed offset at the INA input | ff_hot | -0.057 mV | 0.032 mV | -0.154 mV | 0.039 mV | 0.154 mV | 0.2 mV | met |
| trimmed drift at the TIA output | ss_cold | -0.01 uV/C | 0.31 uV/C | -0.96 uV/C | 0.93 uV/C | 0.96 uV/C | 5 uV/C | met |
| trimmed drift at the TIA output | ff_hot | -0.03 uV/C | 0.81 uV/C | -2.48 uV/C | 2.41 uV/C | 2.48 uV/C | 5 uV/C | met |

The mean and sigma are read back from the two 3 sigma bounds of each row line. The drift bench
sets its own temperatures (-40 C and 125 C), so at each corner it holds the corner's process,
supply and passives across the whole range.

At these corners the trim bench trims each sample at the corner's own supply and temperature,
so its moved residuals are not those of the project's rows, which trim at tt, 27 C and 1.8 V.
The bench line gives them as ranges over the 30 samples. A channel trimmed at 1.62 V and then
run at 1.98 V (ss_cold) reads -0.77 mV to 1.22 mV, and one trimmed at 1.98 V and run at
1.62 V (ff_hot) -1.06 mV to 0.38 mV: the correction is a fixed fraction of VDD, and a 22%
supply step moves it by 22% of itself. The codes found span 31 to 121 at ss_cold and 43 to 110
at ff_hot, inside the 0 to 127 of the range. A sample's search took 14 s to 26 s of CPU at
ss_cold and 7 s to 12 s at ff_hot.

### The calibration at the extremes

The calibration bench runs the channel with its comparator and trim_sar (in Icarus through
d_cosim) under the same 30 fixed-seed samples at ss_cold and at ff_hot, each sample
calibrated at the corner itself: `signoff sim -j 2 benches/crossings.toml cal --corner
ss_cold,ff_hot --samples 30` (schematic, with cal_cmp in the channel), on 2026-12-25.

| figure | corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | \|mean\| + 3 sigma | limit | status |
|---|---|---|---|---|---|---|---|---|
| calibrated offset at the INA input | ss_cold | -0.046 mV | 0.031 mV | -0.138 mV | 0.047 mV | 0.138 mV | 0.3 mV | met |
| calibrated offset at the INA input | ff_hot | -0.063 mV | 0.038 mV | -0.176 mV | 0.049 mV | 0.176 mV | 0.3 mV | met |

Every run ended 867.5 us after cal. The codes found span 22 to 88 at ss_cold and 31 to 81 at
ff_hot. As with the ideal search, the residual's mean sits about half a step below zero,
because a bit is kept while OUT is still below VMID.

## Modes at the crossings

`make crossings` also runs the power-down bench and the block benches of the power-down's
switch cell (pulldown), the VMID divider with its EN switches (vmid_div) and the trim DAC
(trim_dac) at tt and the seven crossings, on the schematic, on 2026-12-24:
`signoff sim -j 4 benches/crossings.toml powerdown pulldown vmid_div trim_dac --corner ...`
with the crossings of the table at the top.

| corner | supply with EN low (uA, <= 20) | wake-up (us, <= 50) | OUT, VMID, TIA_OUT with EN low (mV) | switch Ron (kohm) | switch leakage, EN high (nA) | divider error (mV) | divider current (uA) | tree and EN switch (% of Rt) | string (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.070 | 10.2 | 0.04, 0.22, 8.6 | 2.21 | 0.002 | 0.01 | 4.49 | 0.18 | 7.03 |
| ss_cold_rc_nominal | 0.064 | 9.6 | 0.04, 0.19, 7.8 | 2.00 | 0.001 | -0.21 | 4.22 | 0.49 | 6.57 |
| ff_hot_vdd_low | 3.87 | 10.3 | 2.2, 2.1, 13.5 | 3.30 | 0.042 | 0.10 | 3.75 | 0.23 | 5.96 |
| ff_hot_rc_high | 3.87 | 12.0 | 2.3, 2.1, 13.3 | 3.30 | 0.042 | 0.09 | 3.29 | 0.20 | 5.25 |
| ss_cold_rc_low | 0.064 | 7.8 | 0.04, 0.18, 7.8 | 2.00 | 0.001 | -0.25 | 4.95 | 0.58 | 7.66 |
| ss_hot_rc_low | 0.208 | 8.4 | 0.19, 0.50, 15.3 | 3.96 | 0.024 | 0.31 | 4.53 | 0.41 | 7.16 |
| tt_vdd_low | 0.069 | 9.8 | 0.05, 0.25, 9.7 | 2.50 | 0.002 | -0.07 | 4.04 | 0.29 | 6.33 |
| tt_vdd_high | 0.070 | 10.3 | 0.04, 0.20, 7.8 | 2.01 | 0.002 | 0.07 | 4.94 | 0.13 | 7.74 |

The supply current with EN low is the mean over five whole cycles at the end of 200 us with EN
low, with the 4 uA peak input still flowing; the pins' levels are the peaks over the same
cycles. TIA_OUT keeps a few millivolts because the input current flows on through Rf into the
switch. The power-down rows of the project hold at every crossing: 3.87 uA at most against
20 uA, and the wake-up 12.0 us at most against 50 us. The pull-down cell's switch leakage is
read with EN high with the pins at mid-supply and at VDD - 0.2 V, and its Ron with EN low. The divider error is
V(MID) - VDD/2 with EN high, which the EN switches in its legs set. The trim DAC's tree and
EN switch stay under 0.6% of Rt everywhere, against the plan's 1%; the most is at
ss_cold_rc_low, where Rt is low and the gates are slow.

`make trim_dac` runs the same block bench at ss_cold (ss, 1.62 V, -40 C, res and cap high):
the tree of seven gates is 5.69 kohm and the EN switch 0.22 kohm, 0.43% of Rt at 1.361 Mohm,
with 5.79 uA in the string. At tt the sum is 0.18% and at ff_hot 0.15%
(`signoff sim -j 3 benches/crossings.toml trim_dac --corner tt,ss_cold,ff_hot`).

### The trim's steps at every temperature

The trim_step and trim_monotonic rows sweep every code at 1.98 V at each corner's own
temperature, because a sweep costs 200 s to 430 s of CPU. An earlier whole run of
signoff/channel.toml on 2026-12-24, with the same circuit and those two rows at -40, 27 and
125 C at each corner (extracted core), read the largest step between 0.134 mV and 0.137 mV over
all nine conditions (0.137 mV at ss_cold and -40 C) and the smallest at 0.0925 mV or more
(ff_hot, 125 C), so the corners' own temperatures hold the worst of both.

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
| ss_cold, -40 C | 0.437 V | 0.805 V | 4.51 mV | 0.27 us | +0.10% | +0.10% | met |
| ff_hot, 125 C | 0.363 V | 0.970 V | 1.17 mV | 0.17 us | +0.10% | +0.10% | met |

| corner | least cascode current before | least in the burst | cascodes back after |
|---|---|---|---|
| ss_cold, -40 C | 14.2 uA | 0 | 0.12 us |
| ff_hot, 125 C | 48.1 uA | 0 | 0 us |

The same bench was run once at tt and three crossings with
`signoff sim -j 2 benches/crossings.toml overload --corner ff_hot_rc_high,ss_cold_rc_low,ff_hot_vdd_low,tt`
(schematic). It is not part of `make overload`.

| corner | settled amplitude | OUT - VMID peak in the burst | V(IIN) - V(VMID) peak | recovery | amplitude error 20 us after | least cascode current before | cascodes back after | status |
|---|---|---|---|---|---|---|---|---|
| tt | 0.398 V | 0.893 V | 2.76 mV | 0.13 us | +0.10% | 25.0 uA | 0 us | met |
| ff_hot_rc_high | 0.483 V | 0.799 V | 3.81 mV | 0.27 us | +0.11% | 23.8 uA | 0.01 us | met |
| ss_cold_rc_low | 0.328 V | 0.806 V | 4.84 mV | 0.17 us | +0.09% | 24.1 uA | 0 us | met |
| ff_hot_vdd_low | 0.425 V | 0.794 V | 2.27 mV | 0.18 us | +0.10% | 31.0 uA | 0 us | met |

OUT clips at every corner during the burst, while the TIA's summing node stays within
4.9 mV of VMID. A0 therefore holds its loop and only the INA saturates. The amplitude error
20 us after the burst equals the resonator's own settling, so the channel adds no error
that the run resolves.

Every folding cascode cuts off during the burst, as expected where the folding source
carries less than the tail current, and all are back within 0.12 us. A time of 0 us means
that no cascode was below half of its least current at the burst's end. On these figures
the op-amp's folding current is enough for recovery at every corner run, with more than
19 us to spare. The cascodes carry 14.2 uA at their least at ss_cold with the 4 uA signal,
against 25.0 uA at tt.

## Output swing

The swing bench (benches/swing.sp) is the channel bench with a DC current into IIN in place
of the resonator's signal, swept from 0 to +12 uA and from 0 to -12 uA in 0.02 uA steps, each
side out from zero so that the sweep never starts with OUT at a rail. The measurement fits
OUT - VMID against the current within 1 uA of zero for the DC transimpedance, then walks out
from zero on each side to where OUT falls 1% short of that line, and gives OUT - VMID there.
`make swing` runs it at tt, ss_cold, ff_hot and ff at 1.62 V and 125 C (schematic). The
figures below are from the run before the trim and the power-down. With both modes in the
channel the ff_hot and ff_hot_vdd_low runs give the same figures to the last digit, while tt
and ss_cold run past signoff's 30-minute time-out (Design failures, The output swing's DC sweep
runs past signoff's time-out).

| corner | zt_dc_kohm | swing above VMID | swing below VMID |
|---|---|---|---|
| tt | 99.92 | 0.786 V | 0.888 V |
| ss_cold | 109.71 | 0.686 V | 0.684 V |
| ff_hot | 90.98 | 0.884 V | 0.963 V |
| ff_hot_vdd_low | 106.59 | 0.718 V | 0.785 V |

The least swing, 0.68 V at ss_cold, is 6.2 uA at that corner's transimpedance, 1.5 times the
4 uA peak of the linear range. OUT is the largest swing in the channel (A1's and A2's outputs
each carry a quarter of it and the TIA's output a tenth), so A3's output stage sets the figure,
and it shrinks with the supply and with the slow corner's thresholds.

## Misses

No row of the specification is missed at any crossing, in overload or in mismatch at the
extremes, and every block figure above meets its share in the Budgets section of
tatami-readout architecture. The bandwidth budget and the 50 mV margin, both missed by
the op-amp with six Miller plates, are now met. The note on the redesign is in Design
failures, under Circuits.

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
ss_cold and ff_hot with the core extracted (signoff/channel.toml), as the datasheet quotes it;
the figures below are from that run on 2026-12-24.

| corner | drive | 1 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | VSS | -60.3 dB | -12.2 dB | -23.8 dB |
| tt | VMID | -63.0 dB | -32.2 dB | -24.9 dB |
| ss_cold | VSS | -59.0 dB | -12.7 dB | -24.8 dB |
| ss_cold | VMID | -60.9 dB | -33.8 dB | -25.5 dB |
| ff_hot | VSS | -60.9 dB | -11.7 dB | -22.9 dB |
| ff_hot | VMID | -63.9 dB | -30.9 dB | -24.4 dB |
| tt | V(VMID)/VDD | -6.0 dB | -12.4 dB | -31.5 dB |
| ss_cold | V(VMID)/VDD | -6.0 dB | -13.8 dB | -33.4 dB |
| ff_hot | V(VMID)/VDD | -6.0 dB | -11.1 dB | -29.6 dB |

Referencing the drive to VMID gains 19 dB to 21 dB at 100 kHz. Away from resonance Zs is that
of the resonator's capacitors, so the reference matters little at 1 kHz and 1 MHz.

What is left at 100 kHz still comes largely from VMID's ripple, because Cp returns IIN to
VSS and the TIA gives VMID's ripple a noise gain of 1 + s Rf Cp (0.13 at OUT for each volt
on VMID). A one-off run of the psrr deck at tt with 1 uF in place of the next stage's 10 pF
on VMID (extracted core, a copy of the project with that one line changed) read -39.4 dB at
100 kHz with the drive on VMID, and -26.0 dB at 1 MHz, where the op-amps' own supply
rejection sets the figure.

VMID carries half of the supply's ripple at 1 kHz at every corner, since the divider's
filter does not act yet. The channel rejects it because OUT is read against VMID, but a
next stage that takes the VMID pin as its reference sees it. A lower filter pole in the
VMID divider would mend this and the 100 kHz figure together. It is not made here.

## Long transistor runs

These runs sit outside CI and take the channel at tt with the core extracted
(signoff/channel.toml, `make thd` and `make resonance`), run on 2026-12-24.

### Harmonic distortion

The thd bench (benches/thd.sp) is the func bench's set-up, with Q = 50, 4 uA peak of
motional current at 100 kHz and REF from the antiphase drive. It runs 1.6 ms with a 10 ns
step and keeps the last 210 us. The measurement resamples OUT - VMID at 256 points a cycle
over the last 20 whole cycles and takes harmonics 2 to 9 over the fundamental. In an earlier
run on the schematic, before the op-amp's redesign, halving the step to 5 ns moved no
harmonic by more than 0.01 dB; that check was not repeated on the extracted core. The largest bin between the harmonics
lies next to the fundamental, where the resonator's settling leaks.

| figure | tt (`make thd`, extracted core) |
|---|---|
| thd_db | -69.4 dB |
| out_amp_v | 0.399 V |
| h2_db, h3_db | -69.9 dB, -79.4 dB |
| floor_db | -95.3 dB |
| ngspice analysis time | 94 s |

The second harmonic dominates. The THD row of the specification (-50 dB at most) judges the
model, and the transistors read 19 dB below it at tt.

### Detected resonance

The resonance bench (benches/resonance.sp) drives the channel at tt with the resonator at
Q = 10,000, vdrv at ac 1 and vdrvb at ac -1, both referenced to VMID, and sweeps
`lin 2001 99990 100010` (0.1 ppm a step). The measurement finds where the phase of
OUT - VMID against the drive's source voltage falls through zero, linearly between points,
and compares it with the resonator's own f0, 100 kHz from its w0.

| figure | tt (`make resonance`, extracted core) |
|---|---|
| f0_err_ppm | -2.97 ppm (f0_hz prints 1e+05 to five figures) |
| slope_deg_per_hz | -11.41 deg/Hz |
| ngspice analysis time | 0.62 s |

The error is the channel's own phase at 100 kHz. The transimpedance lags by 3.39 deg there
(ac bench, tt, extracted core), and the crossing moves to where the resonator's current leads
by as much, tan(3.39 deg)/(2 Q) below f0, which is -2.97 ppm for the Q of 9955 that the slope
gives.
