Design review
=============

The plan was reviewed twice before design work, by reading the specification, the plan
and the kit's models, with hand calculation and no simulation. The first schematic was then
reviewed by running it. Each finding below has its
failing case, severity, fix and the bench, row or run that now covers it. Figures quoted
as covered come from ``signoff run signoff/channel.toml`` on the schematic, 2026-12-24.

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
     - function_corners row, met at every corner and temperature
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
     - pm_ina_a3 at three temperatures (71.1 deg worst, ff_hot 125 C) and the 60 deg goal
   * - 6
     - res_high_po narrows at ff
     - ff, res high, 125 C: Rf at w = 0.35 um gives 124.8 kohm against 125
     - minor
     - Rf drawn at w = 1.41 um
     - tia_fb uses w = 1.41 um; the crossing run is not built yet (``crossings`` in
       signoff/pending)
   * - 7
     - Noise budget missed the low-resistor corner, A0's 1/Rm term and VMID
     - ff_hot at 125 C with Rf 9.05 kohm: 3.17 pA/rtHz against 2.9 budgeted
     - minor
     - budget 3.2 pA/rtHz; divider pole below 80 kHz
     - noise row at 125 C at every corner (2.54 pA/rtHz worst); the divider's 28.8 pF
       behind 100 kohm puts its pole at 55 kHz at tt
   * - 8
     - Offset budget left out the folded loads
     - 15 um^2 loads add 1.74 mV an op-amp
     - minor
     - folding and mirror devices W L >= 60 um^2 at gm/Id <= 8
     - opamp sizes (100 and 70 um^2); offset row, 30 samples (3.59 mV)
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
     - the op-amp's tail is 160/1 um for a low Vdsat; the overload run and a bench of the
       tail's margin are not built yet (``overload`` in signoff/pending)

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
     - loops bench; pm_ina_a1 and pm_ina_a2 rows (66.9 deg worst, ff_hot -40 C) and their
       60 deg goals
   * - 13
     - The VMID pin has no capacitance limit, and A4's margin was checked without the
       next stage
     - a next stage reading OUT against VMID puts about 10 pF on VMID. Held: at tt A4
       reads 91 deg without it and 68 deg with it
     - serious
     - VMID pin capacitance up to 10 pF; every bench places 10 pF on VMID; A4 holds
       60 deg with and without it
     - every bench's fixture; pm_vmid is the smaller of both cases (65.0 deg worst, tt
       -40 C) and its 60 deg goal

Review of the first schematic
-----------------------------

The first schematic was read as a netlist and run at the corners and crossings. Findings 14
to 16 are repaired in the circuit. Their figures come from the runs named in each row, on the
schematic unless the row says extracted.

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
     - mirror 14/5 um, cascodes 20/0.5 um, ncas diode 1.4/5 um with the mirror's length;
       Rz 3 kohm and six Miller plates to keep the loops at 60 deg on the drawn op-amp
     - the margins bench in ``make crossings`` and at the locked corners (every MOSFET of
       the five op-amps, 69.9 mV or more, doc/crossings.md); the ncas current source at
       ss, 1.62 V, 125 C with low resistors keeps 7.7 mV and is listed in signoff/pending; the phase-margin rows and their 60 deg goals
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
     - none needed: OUT recovers from a 40 uA burst within 1.5 us
     - ``make overload`` at ss_cold -40 C and ff_hot 125 C, recorded in doc/crossings.md
