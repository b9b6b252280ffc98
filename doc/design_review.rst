.. ------------------------------------------------------------------------------
.. design_review.rst    Review of the plan and its coverage
.. ------------------------------------------------------------------------------

==================================
arete-sampler: design review table
==================================

1 Findings on the plan
======================

The plan was reviewed before design by reading and arithmetic, with no
simulation. The table below keeps each finding with its failing case, its
severity, the fix built into the design and the test or run that covers it
now. "Not covered yet" names what is still missing.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 28 29

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - X1, X2 and the CMFB node touch only capacitors, gates and off
       switches, so an operating point sets them by gmin and a transient
       starts with up to 0.9 V of common-mode error
     - blocks
     - RESETB forces Q3P and Q2P high (X1, X2, Y1 at VCMI), the opamp holds
       its inputs at VCMI, its outputs at VCM and the CMFB node at its
       replica bias; the benches hold reset 110 ns (RESETB low for 50 ns,
       then two CK rises through the synchroniser)
     - stability bench holds floating nodes through 1 Gohm at their
       transient values and prints no margin beyond 5 mV; corners bench
       prints cm_error_mv, the output common mode of its first recorded
       conversion
   * - R2
     - stuck phases give constant codes that a free sine fit passes; a boost
       capacitor that never charges cuts both paths off together
     - blocks
     - reconstruction fits only an offset, a delay within 5 ns and an
       amplitude within 2%; the sampling bench prints a path difference only
       when both paths follow the source within 1%
     - pytest: constant, halved and inverted records fail. The boost
       capacitor left off its B net in the schematic and the layout alike
       (tests/faults/boost_cap_open.patch, LVS still matches) gives no path
       difference at any corner, a planted fault of signoff/sampler.toml
   * - R3
     - without stage 2 and the next-stage load the opamp is never stepped as
       in use
     - costs margin
     - residue bench runs both stages, both sub-ADCs, the logic and the
       0.5 pF load, each level after a full-scale conversion of opposite sign
     - residue bench prints largest_step_v beside error_mv at every corner
       (about 1.60 V, each step from a full-scale conversion into the real
       next-stage load)
   * - R4
     - the time-constant ratio left the island capacitance out
     - blocks
     - input switches sized by series capacitance, bottom-plate switches by
       their whole island, bottom-plate time constant 18 ps at ss_cold
     - sampling bench at every corner on the extracted sampler, in both
       configurations; ``make sweep-bottom-plate`` records the Y1 width
       sweep (W = 19.2, 24 and 28.8) on the schematic, and the fault
       ss_off_ratio.patch, drawn in both views, must fail the row
   * - R5
     - resetting the preamp input clamps Y while it carries the comparison;
       the signal reaches Y with opposite signs in the two sub-ADCs
     - blocks
     - LAT resets only the latch; Q3P resets Y1 and Q1P resets Y2;
       sub-ADC1 preamp inputs are crossed in the top level
     - threshold bench runs each comparator in its own network and phase
       sequence and checks its decision 50 mV either side
   * - R6
     - LAT1 firing as the Q4 switches open injects 23 to 36 mV
     - costs margin
     - Q4 falls on CK delayed by five buffers, 1.4 ns (ff_hot) to 2.0 ns
       (ss_cold) after LAT1 rises
     - phases bench prints q4_after_lat1_ns (1.43 to 2.10 ns over the
       corners); the threshold bench drives the same edges from buffered
       sources. Not covered yet: the threshold bench with the kit-cell
       generator itself and the recorded 1 ns skew sweep
   * - R7
     - the CMFB loop sits near 51 degrees at equal gm
     - blocks
     - CMFB steers a fraction of the current (gm_cm 0.22 to 0.26 gm1)
     - stability bench prints the worst of the differential and
       common-mode loops in both amplify configurations at every corner
   * - R8
     - mid-rail transmission gates are nearly off at ss_cold
     - blocks
     - mid-rail switches are low-Vt gates sized at ss_cold
     - stability, residue and corners benches at ss_cold with the
       schematic switches
   * - R9
     - routing over Cf changes Cs/Cf by 0.17%
     - costs margin
     - 0.3 mV budget line, mirrored top-plate routes
     - Cs and Cf are interleaved unit columns with dummies and one mirrored
       top-plate strap; ``make caps`` prints Cs/Cf = 1.00008 per side on the
       extracted sampler, and the residue bench runs it
   * - R10
     - a rule of "no device above VDD" cannot hold at the boosted gates
     - costs margin
     - |Vgs|, |Vgd| and |Vds| within 1.98 V at ff_hot; gate-to-bulk over an
       inverted channel and reverse junctions allowed with a written reason
     - sampling, typ and corners benches print device_voltage_v over every
       device of the design, judged by rows of the project's configuration
       (at most 1.98 V), and cell_device_voltage_v over the kit cells apart
   * - R11
     - 43 MHz repeats every 10 conversions
     - costs CI time and coverage
     - 42.917 MHz for 24 conversions, 43.75 MHz for 8
     - typ and corners benches print distinct_phases, equal to the record
       length

2 Cases of the second review
============================

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - state
     - test or run
   * - 1
     - the residue row is judged on the schematic, so 2 fF of routing across
       Cf (2.4 mV of residue error at 0.2 V) would ship
     - fixed: the sampler is drawn and the residue bench runs its extracted
       netlist
     - residue bench on the extracted sampler at every corner (0.11 to
       0.26 mV in the CI run)
   * - 2
     - the model has no tracking distortion, so a -55 dBc third harmonic
       common to both paths passes every row but SNDR would be 54.1 dB
     - fixed: the model's MDAC1 path delay moves with the input
       (tau_m + tau1 v + tau2 v^2), which gives the second and third
       harmonics of tracking
     - model bench at every corner: tau1 and tau2 are fitted from eight
       samples of a full-scale 43.75 MHz sine on the extracted sampler, and
       the model's SFDR is printed (stretch row sfdr)

3 Findings on the first cut
===========================

The first cut of the whole front end was reviewed by reading every leaf, bench
and measurement, and each suspected fault was shown with a short run. The
table below keeps each finding with the fix now in the design and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 28 29

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R12
     - the path difference was read through a two-point calibration of the
       island, which a steered preamp makes nonlinear (13.1 mV at ff_hot
       with the real comparators on Y1)
     - blocks path_difference
     - the sampling bench loads Y1 with the real comparators and calibrates
       each path at every level it sampled, with DC conversions at that
       level and 10 mV above it
     - sampling bench on the extracted sampler at every corner, in both
       configurations; ``make sweep-bottom-plate`` records the Y1 width
       sweep
   * - R13
     - 2.018 V on the bootstrap at ss, 1.89 V, -40 C
     - reliability
     - a 9 fF MOS capacitor on P, a low-Vt discharge cascode, and Q3/Q3B
       driven in the bench by the phase generator's own cells (the bench's
       inv_4 itself rang Q3B to 2.015 V)
     - rows device_voltage_sampling, device_voltage_corners and
       device_voltage_typ (at most 1.98 V); ``make crossings``
   * - R14
     - the threshold bench built its own networks with stand-in switches,
       gates and bias currents
     - understates the row
     - the search runs on the real stage1, mdac and bias cells with the
       kit-cell phase generator (benches/threshold_network.sp), one
       transient per sample
     - ``make threshold-network`` at every corner, 20 samples. CI still runs
       the stand-in networks, because the real networks cost about 4 CPU
       minutes a sample (signoff/pending: threshold_network)
   * - R15
     - the opamp sat at the rail with RESETB released early
     - blocks use
     - the opamp's PMOS bias line is charged from 40 uA, so the bias settles
       four times sooner; the common-mode loop leaves the rail once it runs
     - power-up bench (100 ns ramp, RESETB tied high, reset pulsed
       mid-run), rows powerup_after_bias and powerup_after_release at
       ss_cold; a 100 us ramp of the whole front end was not run
   * - R16
     - the stability bench loaded the opamp with stand-in switches
     - costs margin
     - both amplify copies now hold the stage1, mdac, comparator and
       next-stage cells in their static phase states
     - phase_margin at every corner
   * - R17
     - residue levels stopped at +/-0.78 V
     - hides the worst case
     - levels now span +/-0.8 V (13 levels)
     - residue_error at every corner
   * - R18
     - xmgate's drain rose above its n-well at hold entry
     - latch-up hazard
     - none needed: the forward bias stays at or under 0.27 V over the
       locked corners and the crossings
     - sampling bench runs at every crossing (bootstrap trial decks)
   * - R19
     - LAT2 rose 45 ps after Q2P at ff_hot
     - costs margin
     - one delay buffer behind the LAT2 gate, and LAT2 gated by the divider
       state so that it no longer pulses when CK rises at the end of Q1
     - rows phase_gaps (smallest edge gap at least 0.2 ns, 0.22 ns over the
       crossings) and lat2_quiet
   * - R20
     - kit cells simulated without junction areas
     - costs accuracy
     - not fixed: the configuration's parasitics key left the kit cells on
       their netlists
     - cell_device_voltage_v is printed apart (signoff/pending:
       kit_cell_parasitics)
   * - R21
     - the next-stage load had its gates on RESP/RESN and never loaded the
       opamp
     - every function figure
     - switches wired as d = RESP/RESN, g = Q1, s = top plate, as a low-Vt
       transmission gate
     - typ, corners and residue give no figure unless the top plates end
       within 1 mV of RESP/RESN (pytest covers the check)

4 Failing crossings
===================

The crossings of the specification's ranges run outside CI (``make
crossings``, datasheet section 8.1). The cases below failed there.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - crossing
     - failing case
     - state
   * - ss, 1.71 V, -40 C, res and cap low; sf, 1.8 V, 27 C
     - 2.079 and 2.051 V across the gate and drain of the Cf output switch
       xmcfpn (corners bench)
     - closed by the reset sequence that starts with Q1 (failure notes,
       section 9.1): worst own device 1.796 and 1.884 V, ``make crossings``
       on commit 0997b45
   * - ss, 1.89 V, -40 C
     - 1.981 V across a set-reset device of a sub-ADC1 comparator (corners
       bench)
     - closed: worst own device 1.966 V, ``make crossings`` on commit
       0997b45
   * - ss, 1.71 V, -40 C, res and cap low
     - no phase margin: the stability bench's opamp outputs sit at VDDA in
       both amplify configurations (commit 0997b45)
     - open (signoff/pending: crossing_phase_margin); the cause is not found


5 Review of the model, logic and flow
=====================================

The output register, the logic testbench and reset test, the OpenROAD flow and
the model with its fitting bench were reviewed against the specification and
the changed plan by reading, and with short Icarus, yosys and Python runs on
copies (no ngspice). The table below keeps each finding with its fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - the reset test watched the outputs from four conversions after the
       release, so an output register with its reset removed still gave
       0 unknown outputs
     - medium
     - the outputs are watched over six conversions from the release
     - logic bench (reset test); the copy with no reset gives 2
   * - M2
     - LAT1 rises as soon as RESETB is released, so the number of DCLK words
       before the first sample's word was 2 or 3, with the CK phase at the
       release
     - minor
     - DCLK waits for the first word load, so exactly one word comes before
       the first sample's; the datasheet says which to drop
     - logic bench (0 failures); the two release phases were run on a copy
   * - M3
     - the model's check levels gave stage-1 residues of 0.1 and 0.2 V only,
       so a residue compressed at the ends of its range (2.0 mV of residue
       error, 1.34 mV off the model at -0.8 V) still read 0.41 mV of
       agreement
     - medium
     - check levels at +0.78 and -0.78 V (residues of +/-0.76 V) with -0.30
       and 0.05 V; the same synthetic case now reads 1.10 mV
     - model bench at every corner (one conversion more)
   * - M4
     - the stage-1 sampled noise (81 uV at tt) is under the 91 uV that kT/C
       of 1 pF a side gives
     - none
     - no change: the noise across Cs and Cf is kT over the whole
       capacitance between their plates, which the plate and island
       parasitics add to, so it may be under kT/(Cs + Cf)
     - model bench (.noise of the tracking sampler)
