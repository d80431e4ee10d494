Design review
=============

The plan was reviewed twice before design work, by reading the specification, the plan
and the kit's models, with hand calculation and no simulation. The first schematic was then
reviewed by running it. Each finding below has its
failing case, severity, fix and the bench, row or run that now covers it. The failing cases
are the figures of the reviews. Figures quoted as covered for findings 1 to 24 come from
``signoff run signoff/channel.toml`` before the trim and the power-down, with the op-amp and
the INA's resistor array extracted. Those for findings 25 to 37 come from the run with both
modes built and the bias extracted as well, in which the other cells are schematics, unless
the row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - REF taken from the drive's own phase adds the feedthrough
     - tt, 0.4 V drive: 1.26 mV of feedthrough at TIA_OUT, in-phase REF doubles it, so OUT
       carries 6.3% of the signal
     - serious
     - REF is fed from the antiphase drive through Cref = 5 pF into 1 kohm, so
       Cref Rref = Cft Rf
     - func bench, which builds that network and prints feedthrough_pct with the motional
       branch opened (0.06% at tt)
   * - 2
     - REF's DC and AC ranges break the output and load VMID
     - ss_cold at 125 C: 20 mV of REF DC is 0.2 V at OUT; 40 mV AC through 1 kohm draws
       40 uA from VMID
     - serious
     - REF biased from the VMID pin through 1 kohm with no DC current, REF AC within 5 mV
       peak, VMID AC load within 2 uA, swing rule on OUT
     - offset bench with the real REF network; func bench prints out_peak_v (0.477 V at
       ss_cold, 125 C, against 0.56 V)
   * - 3
     - OUT clips at 4 uA with res high at 125 C
     - ss_cold run at 125 C: 121 kohm, 0.485 V peak plus 75 mV of offset against a 0.25 V
       floor
     - serious
     - A3 swings to 0.2 V of each rail; OUT range VMID +- 0.56 V; function_corners at
       -40, 27 and 125 C
     - function_corners row, met at every corner and temperature; the swing bench
       (``make swing``, schematic) reads 0.684 V at least on either side of VMID, at ss_cold
   * - 4
     - A dead reference passes the benches
     - a zero-state reference draws about 0.01 mA and passes supply_current; optran's
       10 us transient leaves VMID unsettled
     - serious
     - every bench prints the reference current and two voltage guards and is voided out
       of window; optran off in the configuration's init lines; startup floor 3 uA
     - benches/guards.ngs in every deck, benches/measure.py voids the run, tested in
       tests/test_measure.py; startup row (6.46 uA worst)
   * - 5
     - A3's phase margin falls under 55 deg at ff_hot and 125 C
     - 60 deg at tt becomes 52 to 55 deg when GBW rises and the 10 pF pole does not
     - serious
     - design 60 deg at the worst corner; output gm >= 1.1 mS
     - pm_ina_a3 at three temperatures (82.6 deg worst, ff_hot 125 C) and the 60 deg goal
   * - 6
     - res_high_po narrows at ff
     - ff, res high, 125 C: Rf at w = 0.35 um gives 124.8 kohm against 125
     - minor
     - Rf drawn at w = 1.41 um
     - tia_fb uses w = 1.41 um; ``make crossings`` reads 121.1 kohm at ff, 1.62 V, 125 C,
       res high (schematic, doc/crossings.md)
   * - 7
     - Noise budget missed the low-resistor corner, A0's 1/Rm term and VMID
     - ff_hot at 125 C with Rf 9.05 kohm: 3.17 pA/rtHz against 2.9 budgeted
     - minor
     - budget 3.2 pA/rtHz; divider pole below 80 kHz
     - noise row at 125 C at every corner (3.02 pA/rtHz worst, ff_hot); the divider's 28.8 pF
       behind 100 kohm puts its pole at 55 kHz at tt
   * - 8
     - Offset budget left out the folded loads
     - 15 um^2 loads add 1.74 mV an op-amp
     - minor
     - folding and mirror devices W L >= 60 um^2 at gm/Id <= 8
     - opamp sizes: folding sources 110 um^2 at gm/Id 6.2, the mirror 60 um^2 at gm/Id 12.1
       (tt, 27 C, a one-off follower deck on the schematic), over the fix's 8 and listed in
       signoff/pending; the op-amp's sigma(Vos) is 0.76 mV at tt (model bench, 32 followers)
       against 1.3 mV; offset row, 30 samples (4.26 mV)
   * - 9
     - Mismatch transients could fill CI's time
     - 95 channel transients of 1 ms, about 33 min on 8 cores
     - minor
     - offset and drift from .nodeset operating points
     - offset and drift decks; CI wall time in the README
   * - 10
     - Arithmetic slips in the plan
     - cascade, CMRR, supply and loop-gain figures
     - minor
     - corrected in the plan
     - none needed
   * - 11
     - Input common-mode floor too low at ss_cold
     - lvt threshold about 0.53 V at ss and -40 C; the tail has 60 to 90 mV at VMID - 0.2 V
     - minor
     - input range VMID - 0.1 V to VMID + 0.2 V; an overload run records recovery
     - the tail_margin bench keeps the tail 142 mV above its Vdsat at ss_cold and 119 mV at
       least (ss, 1.62 V, -40 C, res low); ``make overload`` records recovery at ss_cold and
       ff_hot (schematic, doc/crossings.md)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - The phase-margin rows of A1 and A2 cannot see their common-mode loop
     - with A1 and A2 moving together Rg carries no current, so the loop is a follower
       through R1 and crosses at full GBW. Probed alone, each op-amp sees the other's loop
       closed. Held: at tt A1 alone reads 98.9 deg at 21 MHz, the common-mode loop
       68.0 deg at 30 MHz
     - serious
     - the loops bench also probes A1 and A2 together in common and differential mode,
       and pm_ina_a1 and pm_ina_a2 print the smallest margin found; 60 deg budget
     - loops bench; pm_ina_a1 and pm_ina_a2 rows (61.6 deg worst, the common-mode loop at
       ff_hot 125 C; at tt A1 alone 111.1 deg at 17.4 MHz and the common-mode loop 69.9 deg
       at 32.8 MHz) and their 60 deg goals
   * - 13
     - The VMID pin has no capacitance limit, and A4's margin was checked without the
       next stage
     - a next stage reading OUT against VMID puts about 10 pF on VMID. Held: at tt A4
       reads 91 deg without it and 68 deg with it
     - serious
     - VMID pin capacitance up to 10 pF; every bench places 10 pF on VMID; A4 holds
       60 deg with and without it
     - every bench's fixture; pm_vmid is the smaller of both cases (63.2 deg worst, ff_hot
       -40 C; at tt 101.6 deg without the 10 pF and 68.9 deg with it) and its 60 deg goal

Review of the first schematic
-----------------------------

The first schematic was read as a netlist and run at the corners and crossings. Findings 14
to 16 are repaired in the circuit, 17 in the benches and the datasheet, and 18 in the model
and the datasheet. Their figures come from the runs named in each row, on the schematic
unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The op-amp's NMOS cascodes go into triode when hot
     - ff, 1.98 V, 125 C: the 1/8 um ncas diode sits at 1.55 V and casn_p has 185 mV less
       than its Vdsat; ss, 1.62 V, 125 C, res high: the diode's current source in triode
     - minor
     - cascode branches at 26 uA (tail 55 uA, folding sources 53 uA), lvt mirror 24/2.5 um,
       cascodes 40/0.5 um, ncas diode 0.85/2.5 um with the mirror's length; Rz 3.2 kohm and
       three Miller plates
     - the margins bench in ``make crossings`` and at the locked corners: every MOSFET of the
       five op-amps keeps 54.8 mV or more (ncas_source at ss, 1.62 V, 125 C, res low,
       doc/crossings.md); the phase-margin rows and their 60 deg goals
   * - 15
     - The reference starts late when cold
     - 1 ms ramp: half the reference current only at 1.46 V at -40 C, at every process corner
     - serious
     - start-up kick device pfet_01v8_lvt 0.42/20 um
     - the startup bench prints fire_v, and the project's row startup_supply holds it at
       1.35 V or less at -40, 27 and 125 C (1.23 V worst, ss_cold -40 C)
   * - 16
     - The folding current is below the tail current
     - 53 uA a folding source against an 88 uA tail at tt, so a cascode cuts off in slew
     - minor
     - the tail is now 55 uA and each folding source 53 uA, for the bandwidth, so the
       cascodes carry 26 uA at tt; OUT recovers from a 40 uA burst within 0.3 us
     - ``make overload`` at ss_cold -40 C and ff_hot 125 C, recorded in doc/crossings.md
   * - 17
     - A drive referenced to VSS turns VMID's ripple into signal
     - (OUT - VMID)/VDD at 100 kHz: -12 dB with the drive referenced to VSS, -31 dB referenced
       to VMID (tt); VMID's ripple sees the TIA's noise gain 1 + Rf/Zs while REF follows VMID
       with gain 1
     - serious for a user
     - every bench drives the resonator and the REF replica from a copy of VMID that does not
       load the pin (the drive amplifier's reference input); the datasheet states the rule
       and gives the supply rejection both ways
     - ``make psrr`` with the core extracted: -12.2 dB referenced to VSS and -32.2 dB to VMID
       at 100 kHz at tt, -30.9 dB at worst (ff_hot); 1 kHz and 1 MHz in the datasheet
   * - 18
     - The channel's phase at 100 kHz moves the detected resonance
     - -2.3 deg (ff_hot) to -5.0 deg (ss_cold); at Q = 10,000 a phase-zero detector reads
       tan(phase)/2Q, 2 to 4.4 ppm
     - minor
     - the model sweeps the resonance at every corner and prints resonance_error; the
       datasheet gives the phase at 100 kHz at every corner
     - the model bench in ``signoff run signoff/channel.toml`` (extracted core): -3.06 ppm at
       tt, -4.22 ppm at ss_cold, -2.22 ppm at ff_hot; ``make resonance`` on the transistors
       at tt: -2.97 ppm

Review of the work that follows
-------------------------------

The specification, the plan and the work items that follow were read against the circuit as
it stood, and each case was confirmed with a short run. Every finding is repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - A start-up supply bound held by a goal turns CI red
     - a goal on a bench figure ends in "this run measured no figure" and a failed sign-off;
       goals read only rows' figures
     - serious
     - a project row, startup_supply, holds the firing supply at 1.35 V or less at -40, 27
       and 125 C
     - ``signoff run signoff/channel.toml``: 1.23 V at worst (ss_cold, -40 C)
   * - 20
     - The completion conditions forbade the pending rows that misses need
     - crossing or overload misses must stand in signoff/pending, rows shown out of reach
       leave the verdict open, and the bias budget of 70 uA can't hold at ff_hot
     - serious
     - misses are listed with their reasons; the bias budget bounds tt and 27 C only
     - signoff/pending, printed by CI; the bias bench reads 55.8 uA at tt, 27 C
       (``make crossings``)
   * - 21
     - The op-amp's gain row did not say where its load returns
     - 10 kohm to VSS at ss, -40 C: OUT can't reach mid-supply and the gain collapses
     - minor
     - the opamp bench returns its 10 kohm to VDD/2
     - ``signoff run signoff/opamp.toml`` (extracted): a0 81.3 dB at worst (ss_cold, 125 C)
   * - 22
     - An overload through the resonator can't recover in 20 us
     - at Q = 50 the motional current decays with a 159 us time constant and is still about
       35 uA 20 us after the burst
     - minor
     - the burst comes from a source beside the resonator (1 Mohm in parallel with 2 pF)
     - ``make overload`` at ss_cold, -40 C and ff_hot, 125 C (doc/crossings.md)
   * - 23
     - Offset and drift move onto the extracted core
     - with layout keys every bench simulates the extracted netlist, while the specification
       names the schematic for these two rows
     - minor
     - accepted as stricter, and the README says so
     - ``signoff run signoff/channel.toml``: offset 4.26 mV, drift 1.16 uV/C (extracted core)
   * - 24
     - The model's offsets were not from block simulations
     - offsets from gm ratios and matching constants are not block runs at the corner
     - minor
     - the model bench runs 32 op-amp followers on eight bias cells under the kit's
       mismatch with a fixed seed, at each corner
     - the model bench: vos_in_mv 4.04 at tt against the offset row's 4.26 mV

Review of the drawn core and the model
--------------------------------------

The landed channel was read as netlists, layout scripts, the merged extraction and the
pending list, and run in a clean clone with cases of the review's own. Findings 25, 27 and 28
are repaired in the benches, the bias cell and the datasheet; 26 stays open as a fault of the
sign-off tool, and 29 needs no change now.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 25
     - The benches read the reference through a device of the bias schematic
     - every deck saved the output device's drain current, which an extraction renumbers, so
       the drawn bias could not be simulated in the channel
     - minor
     - the reference is read from the bias cell's labelled net ``source`` through a replica of
       its resistor (benches/reference.spice), and the bias has its layout key in
       signoff/channel.toml
     - tests/test_reference.py; the guards of every channel bench and the startup row in
       ``signoff run signoff/channel.toml``, with the bias extracted: 6.25 uA at worst (ss_cold, -40 C), the EN edge's case included
   * - 26
     - signoff's LVS passes a resistor head with no contact
     - the array drawn with no licon under one head of R3a_2 passes LVS, extraction and the
       ratio row
     - serious for every drawn resistor
     - a pending 'tool:' row; layout/heads.py counts the licon on every head of every drawn
       cell
     - ``make layout`` and tests/test_heads.py; signoff/pending
   * - 27
     - The op-amp cell alone is not a unity-gain follower into 10 kohm and 10 pF at every
       corner
     - opamp.toml's stretch pm reads 52.7 deg at ff_hot and 125 C, open loop into 10 kohm and
       10 pF
     - minor
     - the datasheet states the loads and gains that the cell is stable with
     - the datasheet's op-amp note, from ``signoff run signoff/opamp.toml`` (52.7 deg at
       worst) and the loops bench (60.6 deg at worst in the channel)
   * - 28
     - The supply current triples from ss_cold to ff_hot
     - 0.66 mA at ss_cold, 1.10 mA at tt, 2.02 mA at ff_hot
     - minor
     - given at every corner in the datasheet
     - the supply bench at every corner: 0.653 mA at ss_cold, 1.102 mA at tt and 2.061 mA at ff_hot
       (``signoff sim signoff/channel.toml supply``, extracted core)
   * - 29
     - The detected resonance moves with the channel's phase
     - transistor AC sweep at Q = 10,000: -3.0 ppm at tt, -4.1 ppm at ss_cold, -2.2 ppm at
       ff_hot
     - minor
     - none needed now; a calibration removes a fixed offset, and the sustaining loop starts
       from these figures
     - the model bench's resonance_error row and ``make resonance``

Review of the plan's modes
--------------------------

The plan's offset trim, power-down, calibration, sustaining loop and drawn channel were read
against the circuit, with calculation, plain decks on the schematic cells and a Monte Carlo of
the search. The plan was mended before design work. Finding 31 is covered by the calibration as built:
the comparator reads OUT and VMID through two matched 16 us filters and the logic waits 96 us
a bit.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 30
     - Six bits searched on the sign can't reach the trimmed residual
     - the range forces a step of 0.215 mV or more; a sign search leaves 1.37 steps,
       0.29 to 0.31 mV against 0.3
     - serious
     - seven bits, a step of at most 0.14 mV at 1.98 V, the ideal search held to 0.2 mV
     - the trim bench's rows: trim_residual 0.139 mV at tt over 30 samples, trim_step
       0.137 mV at worst
   * - 31
     - Each bit decided on one look at the channel's full-bandwidth noise
     - OUT carries 0.63 mV rms at tt, 0.3 to 0.4 of a step at the INA input
     - serious
     - the comparator reads OUT - VMID through a low-pass near 10 kHz and waits 80 us a bit
     - cal_cmp's two 16 us filters and trim_sar's 96 us wait; the cal_residual row of the
       channel's run (the calibration on the transistors, 10 samples at tt)
   * - 32
     - The string's middle carries the whole supply ripple while VMID carries it filtered
     - (OUT - VMID)/VDD at 100 kHz: -13.3 dB with Rt = 137 kohm and the middle at VDD/2
     - serious for a user
     - the string's middle node is tied to VMID
     - the psrr_trim rows at each corner (-31.6 dB at tt at code 1000000) and the end codes
       in the datasheet
   * - 33
     - The tree of gates sits in the current path
     - one 1/0.15 um standard-Vt gate is 358 kohm at ss, 1.62 V, -40 C
     - serious
     - lvt transmission gates, 15/0.25 um NMOS and 20/1 um PMOS, Rt of 1.25 Mohm
     - ``make trim_dac`` at ss_cold: the tree and EN switch are 0.43% of Rt
       (doc/crossings.md); every code swept by the trim rows
   * - 34
     - Power-down puts the whole supply across the start-up device
     - pbias held at VDD and nbias at VSS with kick left to its pull-up: 190 uA at tt
     - serious
     - with EN low the kick leg is opened and kick is held at VSS
     - the powerdown rows (0.077 uA at tt, 4.2 uA at worst, against the 190 uA of the
       case) and the startup bench's EN edge at every corner and temperature
   * - 35
     - The trim's noise budget left out two terms
     - Rt = 137 kohm at ff_hot, 125 C: the trim adds 0.57 pA/rtHz, not 0.4
     - minor
     - Rt and the tap at 1.25 Mohm; channel budget 3.23 pA/rtHz
     - the noise_trim row at codes 0000000, 1000000 and 1111111: 3.01 pA/rtHz at worst
   * - 36
     - The wake-up bound holds only for a current source
     - a driven resonator settles with 2Q/w0, 350 us at Q = 50
     - minor
     - the wake-up row drives IIN from a current source, and the datasheet states the
       resonator's own settling
     - the wake_up row: 11.7 us at worst; the datasheet's power-down section
   * - 37
     - Arithmetic slip in the sustaining loop's note
     - tan(4.81 deg)/2Q is 4.21 ppm, not 4.1
     - minor
     - corrected in the plan
     - none needed

Review of the modes as built
----------------------------

The trim and power-down were read as built: the netlists of trim_dac, the bias cell with its
EN devices and the pull-down, the trim and powerdown benches with their waveforms, the
datasheet's mode sections and a clean-clone CI run, with extra runs on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 38
     - The idle current at ff_hot, 125 C flows in the op-amps' own PMOS sources
     - EN low, ff_hot, 125 C: 4.20 uA, each op-amp's output source 0.43 uA and its folding
       sources 0.20 uA each, because the floating pbias diode's leakage is mirrored
     - minor
     - the datasheet names the source and the 1/t fall at 27 C
     - the datasheet's power-down section; the powerdown_supply rows
   * - 39
     - CI grew from 2 to 18 minutes with the trim
     - six 128-code sweeps of operating points with gmin stepping each, and two trim faults
       rerunning a sweep at every corner
     - serious for the work's pace
     - the code is swept in one transient, 2 us a code, read at the end of its step, with
       six operating points as a check; the tree fault is aimed at a sweep of the DAC alone;
       func starts in steady state; the channel's benches solve with KLU
     - the trim_sweep_check rows (at most 0.1 of a step); the trim_dac_monotonic row and its
       fault; CI's wall time in the README
   * - 40
     - Nothing held cells/trim_dac.spice to its generator
     - no test typed the netlist out again
     - minor
     - a test types it into a temporary file and compares
     - tests/test_trim_dac_netlist.py

Review of the plan's calibration and sustaining loop
----------------------------------------------------

The plan's calibration and sustaining loop were read against the specification and the
channel as built, by hand calculation. Findings 43 to 45 concern the sustaining loop, which is
not built yet, and enter this table with it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 41
     - Power-down during a calibration ends at 1111111 with done high
     - with EN low CMP reads low, so every bit is kept
     - serious
     - trim_sar takes en through two flip-flops, ignores cal while en is low, and en falling
       aborts the run, restores the code held before it and leaves done low
     - trim_sar's testbench (cal with en low, en falling in settling, in the bits and at the
       last bit), its rtl_failures and gate_failures rows
   * - 42
     - A calibration reads the resonator's ringing
     - at Q = 10,000 OUT still carries 0.39 V peak after the run, 39 mV at the comparator
     - serious
     - trim_sar takes osc, ignores cal while it is high and aborts on its rise; the datasheet
       asks for the drive off for 6 x 2Q/w0 before cal
     - trim_sar's testbench (cal with osc high, osc rising in a run); the datasheet's
       calibration section. The mixed-signal bench runs with the resonator at rest and osc
       low, because the oscillator mode is not built yet (sustaining_loop in signoff/pending)

Documents read against the channel
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 8 22 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - d1
     - Documents claimed more than the channel does
     - TRIM between rails; a large step before a decision; comparator at a fixed IB; the
       LEF's box
     - minor
     - each statement narrowed; ORIGIN at the layout's corner
     - the README, datasheet, cal_cmp.toml, layout/lef.py
