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

### NMOS cascode in triode when hot
- **Failed:** the mirror's cascodes took their gate from a 1/8 um diode fed with about 5 uA. At ff,
  1.98 V and 125 C that diode sat at 1.55 V and casn_p had 185 mV less than its Vdsat across it, so
  the mirror ran without its cascode. At ff, 1.62 V, 125 C the diode's own source was in triode.
- **Cause:** the diode's overdrive grew with the current far faster than the mirror needed, and
  the 7/10 um mirror itself needed 0.53 V of Vdsat at ff_hot, 125 C. Mirror and cascode then wanted
  0.84 V with 50 mV each to spare, while the output device's gate holds stage1 near 0.70 V.
- **Tried first:** shorter diodes (1/2 um and 1/1 um). The cascodes came back but the mirror went
  into triode at every hot corner (-57 mV and -212 mV at ff_hot, 125 C), because no single diode
  fits a window that narrow. A second try put a triode device under the diode as a Vds generator,
  which biases well but leaves that device below its own Vdsat by design. It was dropped.
- **Fix:** the mirror is 14/5 um (still 70 um2, four times the W/L, 0.27 V of Vdsat at ff_hot,
  125 C), the cascodes are 20/0.5 um and the ncas diode is 1.4/5 um, with the mirror's length so
  that its threshold follows the mirror's. The margins bench reads 69.9 mV or more for every MOSFET
  of all five op-amps over the locked corners at three temperatures and the six crossings
  of the plan. At ss, 1.62 V and 125 C with the low resistors, a crossing added later, the
  ncas current source keeps only 7.7 mV, which is listed as a miss (doc/crossings.md). The mirror now runs near gm/Id 10 against the plan's 8. Its current is a fifth of the
  input pair's, so its offset share stays under 0.1 mV, and the offset row fell from 3.59 mV to
  3.29 mV.

### Phase margin lost to the faster mirror
- **Failed:** with the 14/5 um mirror, the common-mode loop of A1 and A2 fell from 68.0 deg to
  56.6 deg at tt and to 54.4 deg at ff_hot, 125 C, below the specification's 55 deg. A3 fell to
  59.2 deg at ff_hot, 125 C.
- **Cause:** the mirror's pole-zero doublet moved up with its gm. The slow doublet had halved the
  first stage's transconductance above its pole, and with it gone the loops crossed higher
  (38 MHz against 30 MHz at tt).
- **Tried first:** Rz at 20 um made it worse (49.8 deg). Rz at 10 um brought A1 and A2 to 59.3 deg
  at ff_hot but left A4 at 58.6 deg at ss_cold. A fifth Miller plate alone gave 56.1 deg.
- **Fix:** Rz is 11 um (3.7 kohm) and the Miller capacitor has five plates (7.4 pF). Every loop
  held 61.1 deg or more at every corner and temperature on the schematic, and the bandwidth row
  read 1.35 MHz at ss_cold, -40 C (1.61 MHz before). The drawn op-amp needed more, as the next
  note says.

### Start-up fired late when cold
- **Failed:** on the 1 ms ramp the reference reached half its current only at 1.46 V at -40 C, at
  tt, ss_cold and ff_hot alike (1.21 V at tt, 27 C).
- **Cause:** the kick device was a pfet_01v8 of 0.42/10 um, and its threshold at -40 C set the
  firing point. The core follows within a millivolt once kicked, so the core was never the limit.
- **Fix:** the kick device is a pfet_01v8_lvt of 0.42/20 um. It fires at 1.23 V at ss_cold, -40 C,
  and the length keeps its current under 0.41 uA once the core runs (ff, 1.98 V, 125 C, res high).

### Phase margin lost again on the drawn op-amp
- **Failed:** with the op-amp extracted, the common-mode loop of A1 and A2 read 57.0 deg at ff_hot,
  125 C, against the 60 deg that every loop is designed to. The specification's 55 deg held.
- **Cause:** the first layout put 87 fF on foldp (met1 over the pair's drain fingers, foldp and
  foldn trunks side by side), and stage1 picks up wiring too. Removing the extracted capacitors
  one net at a time put about 0.07 deg on each fF of foldp.
- **Tried first:** li only over the pair and folding fingers, drains contacted over their last
  1 um, foldp and foldn trunks apart, source and drain stripes 0.29 um wide. That took foldp to
  47 fF and gave back 2 deg of the op-amp's own margin, not enough for the loop.
- **Fix:** Rz is 9 um (3 kohm) and the Miller capacitor has six plates (8.9 pF). The loop reads
  62.8 deg at ff_hot, 125 C with the op-amp extracted. The price is bandwidth: 1.15 MHz at
  ss_cold, -40 C with the core extracted, against the specification's 1 MHz, and the plan's
  bandwidth budget is now missed (listed in signoff/pending).

### Bandwidth and bias margin bought with noise
- **Failed:** the six-plate op-amp missed two budgets of the plan with every row met. The channel
  read 1.15 MHz at ss_cold, -40 C against 1.64 MHz (TIA 3.43 MHz against 4, INA 1.22 MHz against
  1.9 at ff, 1.62 V, 125 C, res high), and the ncas current source kept 7.7 mV above its Vdsat at
  ss, 1.62 V, 125 C with the low resistors, against 50 mV.
- **Cause:** the first stage's real GBW, gm1/Cc, was about 9 MHz. The opamp bench's 25 MHz
  came from the Rz zero. The six plates were there because the cascode branches carried only
  6 uA to 9 uA, which put the mirror doublet near 16 MHz and the folding pole inside the
  crossover of A1 and A2's common-mode loop and of A4. Holding stage1 at AC ground showed the
  first stage's Gm flat to 3 MHz (0.71 mS at ff, 1.62 V, 125 C, res high), so the doublet did
  not halve it below the crossover.
- **Tried first:** (1) the tail alone lowered, with six and then three plates: A4 fell to
  50.8 deg at ss, 1.62 V, -40 C, res low, and Rz only traded A4 against A1's common-mode loop.
  (2) Indirect compensation into foldp: A4 unstable. (3) The 14/5 um mirror at the higher
  current: the ncas window closed (ncas_source at -115 mV, ss, 1.62 V, 125 C, res low).
  (4) A 28/3 um mirror: margins met, noise 3.42 pA/rtHz (schematic). (5) Bias legs halved with
  2 um PMOS: the current ratios broke (supply 0.91 mA, A4 at 45 deg).
- **Fix:** tail 110/1 um (55 uA at tt), folding sources 44/2.5 um (53 uA), so each cascode branch
  carries 26 uA; mirror 24/2.5 um, cascodes 40/0.5 um, pcas diode 1.6/2 um, pcas sink 9/1 um,
  ncas diode 0.85/2.5 um with the mirror's length; Rz 3.2 kohm and three Miller plates (4.2 pF).
  The cell draws 229.6 uA against its 230 uA. The channel reads 1.82 MHz at ss_cold, -40 C with
  the core extracted, the TIA 4.02 MHz and the INA 2.03 MHz at ff, 1.62 V, 125 C, res high, and
  the least margin is 54.8 mV (ncas_source, ss, 1.62 V, 125 C, res low).
- **Price:** the noise rose from 2.60 to 3.69 pA/rtHz at ff_hot, 125 C (extracted), which meets
  the specification's 4 but misses the plan's 3.2. The mirror, whose gm rose with its current,
  gives about 45% of the output noise power there. A quieter mirror needs a longer device,
  which costs the 50 mV margin when cold, or a lower current, which costs the bandwidth and the
  60 deg goal. Raising the tail for gm1 with the branches kept at 26 uA would take the supply
  past its budget of 1.11 mA (1.095 mA now). The miss is listed in signoff/pending.

### Channel noise over its budget after the bandwidth redesign
- **Failed:** with 26 uA in the cascode branches the channel read 3.69 pA/rtHz at ff_hot, 125 C
  (3.59 at tt, 3.50 at ss_cold) against the plan's 3.2, and its spectrum still fell from 100 kHz
  to 1 MHz (3.05 pA/rtHz there), so flicker noise was a large share at 100 kHz.
- **Cause:** per-device .noise of the op-amp as a follower on its bias cell (schematic, ff_hot,
  125 C, 15.3 nV/rtHz at 100 kHz) gave the nfet_01v8 mirror 64% of the noise power, 46% of it
  flicker. The input pair gave 24% and the folding sources 12%.
- **Tried first:** (1) mirror 48/5 um, four times the gate at the same W/L, with the ncas diode at
  1.7/5 um: 3.21 pA/rtHz, but A4 fell to 48.8 deg at ff_hot, -40 C and the least margin to
  50.6 mV. (2) Mirror 34/3.5 um: 3.39 pA/rtHz. (3) Mirror 24/5 um with the ncas diode at
  0.85/5 um: 3.17 pA/rtHz, but ncas_source sat 161 mV below its Vdsat at ss, 1.62 V, 125 C, res
  low and casn_p 41 mV below at ff_hot, 125 C.
- **Fix:** the mirror is nfet_01v8_lvt at the same 24/2.5 um, whose flicker is about 14 times
  lower at the same size and bias. The channel reads 2.95, 2.90 and 3.02 pA/rtHz at tt, ss_cold
  and ff_hot, 125 C with the core extracted, and flicker is 7% to 13% of the noise power at
  100 kHz. The price is the diode-side NMOS cascode's margin, about 100 mV lower (96 mV at least).
  The op-amp's own input noise stays above its 12 nV/rtHz budget at tt (13.1) and ss_cold (14.8),
  where thermal noise of the pair, the mirror and the folding sources sets it; that miss is
  listed in signoff/pending.

### Op-amp input noise over its budget
- **Failed:** the op-amp's input noise at 100 kHz and 125 C, as a follower on its bias cell into
  10 kohm and 10 pF, reads 13.1 nV/rtHz at tt and 14.8 at ss_cold against the plan's
  12 nV/rtHz (11.2 at ff_hot), while the channel meets its own budget of 3.2 pA/rtHz.
- **Cause:** per-device .noise at tt, 125 C (schematic) shares the noise power about equally
  between the input pair (35%), the mirror (35%) and the folding sources (30%), thermal noise
  three quarters of it. At ss_cold the resistors are high, and the beta multiplier's current,
  1/(mu Cox R^2), and with it the pair's gm in weak inversion, falls with them.
- **Tried:** one-off decks of the op-amp as a follower on its bias cell at 125 C (schematic,
  figures at tt and then at ss_cold; the decks are not kept):
  (1) the PMOS sources (pbias diode, folding sources, ncas source, output source) at l = 5 um
  with the same W, gm/Id 4.6 down to 3.1: 12.40 and 14.05 nV/rtHz, but the folding sources
  sit 8 mV below their Vdsat at tt. (2) The same sources at twice the area and the same W/L, for
  their flicker noise: 12.70 and 14.44. (3) That and the mirror at 48/5 um with the ncas diode
  at 1.7/5 um: 12.36 and 14.14; the mirror of that size cost A4 its phase margin in the channel
  before (Channel noise over its budget after the bandwidth redesign). (4) The tail at 150/1 um
  (75 uA at tt) with the folding sources unchanged, which costs no supply current but takes
  the cascode branches from 26 to 15.5 uA: 10.1 and 11.4 nV/rtHz, within the budget, and the
  channel's bandwidth rose to 2.30 MHz at ss_cold; but in a copy of the project with that
  tail, `signoff sim benches/crossings.toml tia ina loops ac` read A4 at 50.9 deg and A1 and
  A2's common-mode loop at 56.3 deg at ss, 1.62 V, -40 C, res low, below the 55 deg of the
  pm_vmid row and the 60 deg goal. A tail of 140/1 um read 12.05 nV/rtHz at ss_cold, still over.
- **Outcome:** within the supply budget the op-amp's noise is bought with the branch current
  that A4's and the common-mode loop's phase margins need, the trade that the bandwidth
  redesign above settled the other way. The op-amp stays as it is, 13.1 and 14.8 nV/rtHz at
  tt and ss_cold, and the miss stays listed in signoff/pending with these figures.

### Mirror above the loads' gm/Id of the offset budget
- **Failed:** the op-amp budget asks for the folded loads at gm/Id 8 or less, so that each
  op-amp's offset is its input pair's. The folding sources run at 6.2 at tt, 27 C, but the
  mirror, nfet_01v8_lvt 24/2.5 um at 26 uA, runs at 12.1 (17.6 at ss, 1.62 V, -40 C, res high).
  The offset that the rule serves is met: sigma(Vos) of the op-amp is 0.76 mV at tt, 0.81 mV at
  ss_cold and 0.70 mV at ff_hot against 1.3 mV (model bench, 32 followers), and the channel's
  offset row reads 4.26 mV.
- **Cause:** the cascode branches carry 26 uA for the bandwidth budget, and the mirror's gate is
  kept small so that its doublet stays above the loops' crossovers. A lower gm/Id at that
  current needs a longer mirror, and the ncas diode, drawn with the mirror's length so that
  the cascode bias tracks it, then rises with it.
- **Tried:** one-off decks of the op-amp as a follower on its bias cell (schematic; mirror
  gm/Id at tt, 27 C, then the least margin at ff, 1.98 V, 125 C, res low and at ss, 1.62 V,
  125 C, res low, where the same deck reads the present op-amp's ncas source at 17.9 mV):
  (1) mirror and ncas diode at l = 5 um (24/5 and 0.85/5): gm/Id 8.8, casn_p 63 mV below its
  Vdsat at ff and the ncas source 188 mV below at ss. (2) At l = 7.5 um: gm/Id 7.2, casn_p
  219 mV below at ff. (3) Mirror 12/5 um with the ncas diode at 0.85/5: gm/Id 6.2, casn_p 63 mV
  below at ff and the ncas source 188 mV below at ss. The longer mirrors of the noise work (48/5
  and 34/3.5 um, Channel noise over its budget after the bandwidth redesign) cost A4 its
  phase margin or the 50 mV margin as well.
- **Outcome:** the rule needs a cascode bias that does not follow the mirror's length, which is
  a redesign of the bias branch against the 50 mV margin at every crossing. The mirror stays at
  gm/Id 12.1, with the offset budget met, and the miss is listed in signoff/pending.

### No operating point with the drawn op-amp
- **Failed:** with the op-amp taken from Magic's extraction, ngspice found no operating point in
  24 runs of the first sign-off run, stopped part way, in gmin and source stepping alike (ac and
  func at tt, ss_cold and ff_hot, mostly at -40 C, 15 of 30 offset samples and a cmrr sample). Newton failed even from a start 20 mV off the
  solution with tolerances ten times looser, and runs took about thirty times as long.
- **Cause:** Magic writes each finger as a device of its own. The schematic op-amp with its input
  pair split into 16 or 32 devices fails the same way, while 8 or fewer converge. Removing the
  dummies, the wiring capacitors or the junction areas changed nothing, nor did rshunt, gmin,
  gminfactor, itl1, pivoting options or KLU.
- **Fix:** layout/merge_fingers.py merges parallel fingers of Magic's netlist back into one device
  each (widths, areas and perimeters summed, every capacitor kept), and the channel's
  configuration takes that netlist for the op-amp. All 24 failed runs converge with it, and a
  loops run takes 9 s instead of 4.6 min.

### A resistor head with no contact passes LVS
- **Failed:** a res_high_po head drawn without its licon passed both DRC decks and LVS.
- **Cause:** Magic takes the head under rpm as the resistor's terminal whether or not a contact
  lands on it, so an open unit is seen by nothing in the sign-off.
- **Fix:** layout/heads.py counts the licon on every head of every drawn cell in `make layout`,
  and the item is listed in signoff/pending as a tool limit.

### Trim transfer falling between codes when hot
- **Failed:** the first trim tree used pfet_01v8_lvt at l = 0.35 um. The trim bench's sweep
  (`signoff sim` of the trim bench with codes = 128, schematic DAC, extracted core) read a
  smallest step of -0.017 mV at tt, 125 C, 1.62 V, and -0.324 mV at ff_hot, 125 C, 1.62 V,
  between codes 1011111 and 1100000. At ff_hot and 1.98 V the largest step read 0.233 mV
  against 0.14 mV.
- **Cause:** an open gate whose other side sits near VDD has its PMOS at Vsg of about zero, and
  the lvt PMOS leaks 0.24 uA there with 0.4 V across at 125 C. That current flows into the
  selected path and through the string's Thevenin resistance, up to 32 kohm at the quarter taps.
  The off branch sits above the path at 1011111 and below it at 1100000, so the error flips sign
  across that transition.
- **Tried first:** l = 0.7 um, which brought tt back to 0.085 mV and ff_hot to 0.040 mV.
  A standard-Vt PMOS leaks under 1 nA but leaves the gate at 120 kohm near 1 V at ss, -40 C,
  where the lvt NMOS has lost its overdrive.
- **Fix:** the tree's PMOS are lvt, 20/1 um, 45 nA open at ff and 125 C. The smallest step at
  125 C and 1.62 V reads 0.091 mV at tt and 0.070 mV at ff_hot. The NMOS went to 15/0.25 um for
  the same reason. The tree stays at 0.8 kohm a level at ss, 1.62 V, -40 C (`make trim_dac`).

### Trim string and divider leaking in power-down
- **Failed:** the first powerdown runs drew 6.3 uA with EN low at ff_hot and 125 C, 1.78 uA of
  it through the trim string's top switch (pfet_01v8, 0.15 um), and the VMID divider's top
  switch leaked 0.67 uA. With both ends of the divider opened, MID kept its charge, from 0.90 V
  at tt to 1.88 V at ff_hot, so the wake-up would have depended on how long EN had been low.
- **Cause:** pfet_01v8 at 0.15 um leaks about 0.2 uA/um at ff and 125 C.
- **Fix:** every switch and inverter on the power-down path is 0.35 um to 0.5 um long. The
  divider's bottom device is held on, so MID drains to VSS through the lower half and the
  filter always wakes from empty; it matches the top switch's 0.38 kohm, and the two move MID by
  -0.19 mV to +0.23 mV (`make crossings`, vmid_div block bench).

### Bias outputs moved by the EN devices
- **Failed:** with pbias's pull-up gated from EN directly, the outputs fell 1.8% with EN at
  0.7 VDD at ff_hot, and the first EN devices at 0.15 um took 0.55% off the outputs with EN
  high and let 52 nA through the opened kick leg.
- **Cause:** the pull-up on pbias began to conduct before EN reached the rail, and the short
  PMOS leaked.
- **Fix:** a second inverter drives the pull-up, and the EN devices are 0.5 um long. With EN
  high the outputs are within 0.002% of the cell without them (bias block bench, schematic).

### The EN edge in the start-up bench rang
- **Failed:** a 10 ns EN edge left the 1 ohm supply node ringing from step to step under the
  trapezoidal rule, which moved the reference reading by 1% at tt and 125 C.
- **Fix:** the EN case of the startup bench integrates with Gear.

### A sweep of the trim code is slow
- **Failed:** a DC sweep of the code, and an operating point of each code started from the
  last, both redo gmin stepping at every code. A whole sweep takes 200 s to 430 s of CPU.
- **Cause:** Newton does not converge for this channel even from its own solution; the bias
  cell together with an op-amp needs about 800 gmin iterations. An op-amp on an ideal reference
  needs 7.
- **Fix:** none in the circuit. The trim bench sweeps every code only where a row asks for
  codes = 128 (the steps at 1.98 V at each corner's own temperature, and at 1.62 V and 125 C),
  takes the range from the two end codes elsewhere, and sweeps nothing in a mismatch sample.

### The output swing's DC sweep runs past signoff's time-out
- **Failed:** `make swing` with the mode devices in the channel ended at tt and ss_cold with
  "ngspice had not finished after 30 minutes"; ff_hot and ff at 1.62 V, 125 C finished with the
  figures of the run before (0.884 and 0.963 V, 0.718 and 0.785 V).
- **Cause:** under signoff, ngspice runs with the compatibility modes "hs a" that its log
  reports, and nearly every point of the 0.02 uA sweep redoes dynamic gmin stepping: the
  first run at tt wrote the 601 points of one side and had stepped 1177 times, about 1 s a
  point at tt and 3 s at ss_cold. The same deck run in
  ngspice's own mode, outside signoff, finished whole in 12 s with 7 gmin steps. Two options
  tried outside signoff in the compatibility mode, on a 1 uA part of the sweep: itl2 = 400 took
  2.7 times as long, and rshunt = 1e13 was no shorter.
- **Fix:** none yet. Run again on two cores with nothing else running, tt stepped 1109 times
  and ss_cold 603 times in 30 minutes, and both timed out again. The datasheet keeps
  the tt and ss_cold swing from the run before the trim and the power-down, and says so.

## Whole channel layout

Runs are `signoff run signoff/channel_drawn.toml` and layout/wiring.py on the merged extraction
of the whole channel.

### Supply rings left unconnected
- **Failed:** the first top cell passed DRC, but LVS put the body of every NMOS, the sources on
  VSS, a MIM bottom plate and a resistor end on a net of their own, untied from VSS.
- **Cause:** the VSS tracks of the routing channel stopped 1.6 um from the die edge, short of the
  outer ring's centre, so no via4 joined them to the VSS ring that carries the VSS label.
- **Fix:** each supply track runs to its own ring's outer edge. The IIN shields are too narrow for
  a via4 and reach the lower VSS track by a met3 post under the rings instead.

### Straps rising through an empty row
- **Failed:** TIA_OUT read 100 fF of top-cell wiring against 70 fF on REF, 30 fF apart against
  the plan's 10 fF, and IIN read 40 fF against 50 fF.
- **Cause:** the lower row stood on the die's bottom edge, so the straps of the short leaves rose
  through the empty space above them: 100 um from tia_fb and 146 um from the pull-down cell,
  both on TIA_OUT, and 87 um of IIN from tia_fb.
- **Tried first:** spare tracks beside the INA pair and IIN cut IIN to 40 fF but took more off
  REF's long track than off TIA_OUT, and the pair moved 30 fF apart. Moving the pair to the top
  of the channel made it 33 fF.
- **Fix:** the lower row hangs from the channel, so every strap into it is a few microns long.
  The pair now reads 70.5 fF and 64.5 fF (6.0 fF apart) and IIN 33.2 fF.

### Finger merge refused a scaled number
- **Failed:** layout/merge_fingers.py stopped on the whole channel's extraction.
- **Cause:** Magic writes a large perimeter with a scale suffix (ps=1.461k on a dummy whose
  diffusion is the bias cell's whole VDD stripe), which float() can't read.
- **Fix:** the merge reads SPICE numbers with their suffixes, with a test.

### Whole channel over its area budget
- **Failed:** the plan gives the whole channel 0.16 mm^2.
- **Attempts:** (1) every passive leaf and the bias in one row under the op-amps: 0.225 mm^2
  (656.7 um x 342.6 um, with a stand-in of 250 um x 140 um for the DAC, which came out at
  222.9 um x 132.1 um). (2) The bias moved into the op-amp row and the DAC mirrored so that its
  OUT faces the feedback network: 0.185 mm^2. (3) No spare tracks in the channel and 2 um between
  leaves instead of 2.5 um: 0.185 mm^2 (551.7 um x 334.7 um), which loses the wiring margins
  above and was not kept. The drawn channel is 553.4 um x 337.1 um, 0.187 mm^2.
- **Analysis:** the leaves alone take 0.119 mm^2 (five op-amps 0.057, the DAC 0.029, the VMID
  filter 0.016, the array, the bias, Rf with Cf and the pull-down 0.016). Two rows whose leaves
  can't be split more evenly than 522 um and 501 um, 149.5 um and 132.1 um tall, with a 38 um
  channel and 6.8 um of rings at each edge, need 0.180 mm^2 at best. The budget needs smaller
  leaves: the VMID filter's sixteen 1.8 pF plates, or the bias cell's single 127 um mirror row,
  which leaves 105 um of the op-amp row empty above it. The goal stays listed in
  signoff/pending.
- **With the comparator:** cal_cmp was first drawn as one column, 105.3 um x 286.1 um, and at the
  end of the top row it made the channel 643.6 um x 477.7 um, 0.307 mm^2. Redrawn in two
  columns, 180.8 um x 146.5 um, it leaves the channel 719.1 um x 341.1 um, 0.245 mm^2. In the
  bottom row it would have set 0.259 mm^2.

### Magic's DRC of the whole channel crashes now and then
- **Failed:** with the comparator placed, `signoff run signoff/channel_drawn.toml` ended its
  DRC with "magic exited with -11" in 3 of 5 runs.
- **Cause:** a segmentation fault in Magic 8.3.629 itself, in DBSrPaintArea under
  DRCBasicCheck (from a core dump of a plain run of signoff's own script). It comes and goes
  with the size of the environment and with address randomisation: the same GDS passed under
  gdb, with `env -i`, with `setarch -R` and with a 64 MB stack, and crashed in 2 of 8 plain
  runs. Every run that finished found no error. Each half of the channel passed on its own.
- **Outcome:** a 'tool:' row in signoff/pending covers the DRC of channel_drawn. The leaves'
  own configurations run Magic's full rules on every leaf, and the KLayout deck passes on the
  whole channel.

### CI over its half hour with every leaf extracted
- **Failed:** CI took 40 min 27 s on a clean clone (2026-12-25), 37 min of it in
  `signoff run signoff/channel.toml` (spec 25.7 min, faults 11.2 min), against 11 min and
  6 min before the DAC, the divider, Rf with Cf and the pull-down were simulated extracted. CI
  aims at 30 minutes.
- **Cause:** the benches' CPU time doubled, from about 5,000 s to 10,200 s. The trim DAC's
  merged extraction carries 3,700 coupling capacitors among its tree and string nodes, and every
  bench of the channel carries the DAC. The trim sweeps (2,830 s), func (2,710 s), cmrr,
  loops and powerdown (about 850 s each) take most of it.
- **Tried first:** the DAC's coupling capacitors lumped to VSS at both ends cut the func bench at
  tt from 22 min to 17 min on one core, too little to matter, and was not kept.
- **Fix:** three changes that leave every figure where it was.
  - The transfer is swept in one transient, each code held 2 us and read 0.1 us before the
    next step, with six operating points kept as a check (the trim_sweep_check rows). The
    search, the end codes and the sweep are now separate kinds of run, so no run does work that
    no row reads. A sweep run costs 90 s to 110 s of CPU, against 200 s to 430 s.
  - func starts the resonator in its steady state: the drive starts at its peak, and a current
    source carries the motional branch's 4 uA through the operating point and steps off in
    1 ns. 200 us then serve where 1 ms was needed to ring up; Zt at tt moved by 1e-6 relative.
  - The channel's benches solve with KLU (the noise bench excepted), which halved a transient
    and an AC run with results equal to the last digit.
  - The tree fault is aimed at a sweep of the DAC alone (trim_dac_monotonic), which takes
    15 s a run instead of a channel sweep at every corner.
- **Then:** with the comparator and the logic added, CI took 33 min, 25 min 23 s and 20 min 35 s
  in three clean-clone runs, as the comparator's bench moved from DC sweeps to one servoed
  operating point (95 s to 17 s a run on its extraction), func's runs were cut to 200 us and
  150 us, the INA fault was aimed at the phase of Zt at each corner (three func runs instead of
  the model at three corners), and the channel's configuration took seven cores beside the
  others on one. A fourth run with the channel on all eight cores took 22 min 4 s.
- **Outcome:** open by 35 s against the 20-minute aim. The channel's configuration takes
  19 min 16 s of it (spec 990 s, faults 166 s); its spec check needs about 5,000 s of CPU, most
  of it the trim bench (about 1,250 s), func, powerdown, startup and the calibration bench
  (about 500 s each).

### A swept code held 1 us did not settle
- **Failed:** with each code held 1 us, the sweep at 1.62 V and 125 C disagreed with the
  operating points by 0.73 of a step, and the transfer read a step of -0.0095 mV.
- **Cause:** after a change of several bits the output settles with a tail of about 1 us,
  longest at codes 0111111 to 1100000.
- **Fix:** 2 us a code. The check then reads 0.004 of a step at 1.62 V and 125 C, and 0.003 to
  0.01 at 1.98 V.

### Trim faults that patched the netlist alone
- **Failed:** the two planted faults of the trim changed cells/trim_dac.py only. With the DAC
  simulated from its layout, a patched netlist no longer matches the extraction, so the fault
  would stop the run instead of failing its row.
- **Fix:** the layout script takes the tree's gate drives (drive()) and the string switch's gate
  from the generator, so each fault's patch changes netlist and layout alike and the build
  redraws and extracts the DAC. rf_unit_length patches tia_fb's netlist and its layout script.

## Model

### THD 20 dB worse than the transistors
- **Failed:** the first THD of the model read -38.1 dB at tt against -66.2 dB from the FFT of a
  long transient of the transistor channel (`make thd`, schematic).
- **Cause:** the model took each op-amp's input error from the channel's DC transfer and scaled it
  by A(0)/|A(j k w)|, as if the output stage's nonlinearity reached the output at 100 kHz as it
  does at DC. Above the first pole the Miller capacitor wraps the output stage in its own loop,
  and its distortion current then sees the op-amp's output impedance of about 560 ohm instead
  of the 8.7 kohm it sees at DC.
- **Fix:** the model treats the DC error as a distortion current, E_k A(0) / Zout(0), which reaches
  the output through Zout(j k w) / (1 + L(j k w)). The op-amp block run now measures Zout. The
  model reads -61.9 dB at tt (model bench), the transistors -66.2 dB.

### The DC sweep for THD failed to converge on a miswired channel
- **Failed:** with the INA's inputs swapped (the planted polarity fault), the model's DC sweep of
  the transistor channel found no operating point at ss_cold, so the model exited with an error
  instead of printing the -200% that catches the fault. It failed at its first point of -5 uA
  with reltol at 1e-7, and again from -4.4 uA with reltol at 1e-6. Swept from zero with reltol at
  1e-6 it stopped at -2.2 uA.
- **Cause:** a start at full swing with no operating point to start from, and a reltol that Newton
  could not meet at every step on the miswired circuit.
- **Fix:** the sweep runs from zero input each way, from the operating point already solved, to
  +-4.4 uA, with reltol at 1e-4. Newton lands far inside that on these errors: reltol at 1e-6
  moved no harmonic in its fourth digit.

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
  The guards have since moved to the bias cell's labelled net (benches/reference.spice), so that
  the drawn bias can be simulated extracted.

## Calibration

### The mixed-signal run reported time reversals
- **Failed:** the calibration bench's ngspice log held "Error: time reversal ... in Icarus Shim
  VPI" at the start of the run and at four of the seven decisions, which voids a run.
- **Cause:** d_cosim runs the logic up to the end of each accepted step. When an output changed
  inside the step, d_cosim shortened the step to the output's time, and where ngspice then cut
  the step further, Icarus had already passed that time and could not go back.
- **Tried:** a 10 ns output delay (6 reversals in 400 us), a 100 ns maximum step (1 reversal,
  2.6 times slower), Gear integration (2 reversals), and the clock as an analog pulse through a
  bridge (no reversal, 5 times slower).
- **Fix:** the logic's outputs follow the clock edge by 1 us and the maximum step is 1 us, so
  an output never falls inside a step. Against the 96 us wait a bit, 1 us is immaterial.

### The trim residual at 1.62 V over its limit with the comparator in the draw
- **Failed:** trim_residual_vdd_low, a channel trimmed at tt, 27 C and 1.8 V and run at
  1.62 V, read 0.605 mV against 0.6 mV (|mean| + 3 sigma of 30 samples).
- **Cause:** the row sat at its edge by design. The correction is a fixed fraction of VDD, so
  the 10% supply step moves a correction of up to 5 mV by 0.5 mV at 3 sigma, and the sign
  search leaves the residual's mean at -0.066 mV, half a step below zero. With the comparator's
  devices and the bias cell's IB5 device added, the fixed-seed draw changed for every sample
  (sample 1's code went from 79 to 54), and the row moved from 0.594 mV to 0.605 mV.
- **Outcome:** open, listed in signoff/pending. A supply-independent correction (the string
  across a reference instead of VDD) would remove the term; a chip that calibrates at its own
  supply, as the channel now does at power-up, never sees it.

### trim_sar's load of trim_load did not map
- **Failed:** with the trim register loading trim_load in its reset branch, the flow's synthesis
  stopped with seven problems in check -assert.
- **Cause:** sky130_fd_sc_hd has no flip-flop with an asynchronous load.
- **Fix:** each trim bit is a flip-flop with an asynchronous set and clear, driven from
  trim_load while rst_n is low, which maps to dfbbp. The yosys-slang reader refused that form
  ("multiple asynchronous loads unsupported"), so the flow keeps ORFS's default Verilog reader.

### The logic's configuration could not be of kind analog
- **Failed:** under kind analog, signoff asked for a cell for the logic bench, and with a
  trial schematic refused the command because it never read $SIGNOFF_NETLIST.
- **Fix:** signoff/trim_sar.toml is of kind models with no Liberty, whose command benches are
  taken as printed. Its rows hold the testbench's failures, the flow's slack at both corners,
  its DRC and antenna counts and the area.
