.. ------------------------------------------------------------------------------
.. datasheet.rst    arete-sampler datasheet
.. ------------------------------------------------------------------------------

=========================================
arete-sampler: SHA-less ADC front end
=========================================

1 Description
=============

arete-sampler is the front end of a 10-bit, 10 MS/s pipelined ADC on SKY130
at 1.8 V. It holds the first two 1.5-bit stages, which share one fully
differential opamp, and has no sample-and-hold. MDAC1 and sub-ADC1 sample the
input through two bootstrapped paths whose time constants are matched, so that
an undersampled 43 MHz IF reaches both paths with the same voltage. The
residue of stage 2 (RESP, RESN) drives the next stage's 0.5 pF sampling
network, and the raw codes D1 and D2 go to the digital correction.

The sampling network (both bootstrapped paths, their MIM capacitors and the
bottom-plate switches) is drawn in Magic (layout/sampler.tcl), and every bench
runs its extracted netlist. The other blocks run as schematics with junction
areas and estimated wire loads. Every figure comes from ngspice through
``signoff sim`` or ``signoff run`` with the bench named beside it. The
real-number model is not built yet.

2 Pins
======

The top level (spice/frontend.spice) has the pins below.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDDA, VDDD, VSS
     - supply
     - 1.8 V analog, 1.8 V logic, ground
   * - INP, INN
     - input
     - 1.6 Vpp differential, common mode 0.9 V
   * - VREFP, VREFN, VCM
     - input
     - 1.3 V, 0.5 V and 0.9 V (Vref = 0.8 V differential)
   * - CK
     - input
     - 20 MHz clock, two per conversion
   * - RESETB
     - input
     - active low; resets the logic and holds the analog reset state
   * - D1_1, D1_0, D2_1, D2_0
     - output
     - raw thermometer codes (00 = -1, 01 = 0, 11 = +1)
   * - RESP, RESN
     - output
     - opamp outputs, stage-2 residue during Q1
   * - Q1, Q1P
     - output
     - sampling phases of the next stage

The input is rebuilt as D1 Vref/2 + D2 Vref/4 + (RESP - RESN)/4, with the
residue clipped to +/-Vref. RESETB may be tied high: after a 100 ns supply ramp
the codes are right from the third conversion after the bias runs (874 ns at
ss_cold), and after a reset pulse from the third conversion after its release
(power-up bench).

3 Characteristics
=================

The table below gives the specification's rows and the project's own design
rules at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res and
cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low), from one whole
``signoff run`` of each configuration in this tree (CI run on a clean clone).
Every bench runs the extracted sampler and the schematics of the other blocks.
The comparator figure is the worst of 20 fixed-seed mismatch samples at each
corner, searched in the stand-in networks of the threshold bench (section 7.3
gives the search in the real networks).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - rebuilt input error, 24 conversions at 42.917 MHz (LSB)
     - 1
     - 0.31
     - (tt only)
     - (tt only)
     - typ
   * - rebuilt input error, 8 conversions at 43.75 MHz (LSB)
     - 1
     - 0.28
     - 0.40
     - 0.40
     - corners
   * - sampled-voltage difference of the two paths (mV)
     - 10
     - 1.26
     - 1.19
     - 1.39
     - sampling (both configurations)
   * - skew of the sub-ADC1 paths behind MDAC1 (ps)
     - (none)
     - 3.5, 5.3
     - 3.0, 4.9
     - 4.6, 6.3
     - sampling
   * - stage-1 residue error, offset removed, 13 levels over +/-0.8 V (mV)
     - 2
     - 0.11
     - 0.13
     - 0.26
     - residue
   * - opamp phase margin, worst of four loops (deg)
     - 60 min
     - 68.4
     - 71.1
     - 68.2
     - stability
   * - comparator threshold error, worst of 20 samples (mV)
     - 80
     - 29.3
     - 22.3
     - 41.0
     - threshold
   * - bias start-up after a 100 ns or 100 us ramp (us)
     - 2
     - 0.38
     - 0.55
     - 0.30
     - startup
   * - wrong conversions after the first two, RESETB tied high, and after a reset pulse
     - 0
     - (ss_cold only)
     - 0, 0
     - (ss_cold only)
     - powerup
   * - supply current (mA)
     - 2.8 at tt
     - 1.73
     - 1.03
     - 2.72
     - typ, corners
   * - output common mode of the first recorded conversion, error (mV)
     - (none)
     - 2.8
     - 21.8
     - 4.2
     - corners
   * - smallest gap between phase edges (ns)
     - 0.2 min
     - 0.26
     - 0.48
     - 0.27
     - phases
   * - worst own device voltage, Vgs, Vgd or Vds (V)
     - 1.98
     - 1.88
     - 1.83
     - 1.97
     - corners (sampling 1.95 at ff_hot, typ 1.88 at tt)

At tt the opamp with its CMFB takes 1.40 mA (stability bench) and the logic
0.03 mA (typ bench). The kit cells' own devices reach 2.38 V in the corners
bench, from netlists without junction areas (section 8).

4 Timing
========

One conversion takes two CK periods: Q1 (stage 1 tracks the input on Q3, then
sub-ADC1 resolves on Q4) and Q2 (MDAC1 amplifies while stage 2 tracks). The
phase generator is built of kit cells and its edges depend on the corner. The
table below gives the spacings that the design relies on, from the phases
bench at each corner in the CI run of this tree.

.. list-table::
   :header-rows: 1

   * - spacing (ns)
     - needed
     - tt
     - ss_cold
     - ff_hot
   * - non-overlap, Q2 fall to Q1 rise
     - 1 to 3
     - 1.38
     - 1.92
     - 1.19
   * - non-overlap, Q1 fall to Q2 rise
     - 1 to 3
     - 1.45
     - 2.00
     - 1.20
   * - Q3 fall after Q3P fall (bottom-plate sampling)
     - about 0.5
     - 0.44
     - 0.53
     - 0.40
   * - Q4 rise after Q3 fall
     - over 0
     - 1.16
     - 1.58
     - 0.99
   * - Q4 fall after LAT1 rise
     - at least 1
     - 1.67
     - 2.11
     - 1.36
   * - Q2 rise after Q4 fall
     - at least 0.2
     - 0.26
     - 0.49
     - 0.27
   * - Q2 fall after Q2P fall
     - about 0.5
     - 0.37
     - 0.48
     - 0.31
   * - LAT2 rise after Q2P fall
     - at least 0.2
     - 0.47
     - 0.66
     - 0.38
   * - QZ fall before Q1 rise
     - over 0
     - 0.42
     - 0.61
     - 0.41

The smallest of these gaps is a row of the project's configuration
(phase_gaps, at least 0.2 ns). Over the crossings of the supply, temperature
and process ranges it is 0.22 ns, at fs, 1.8 V, 27 C (phases bench, section
7). LAT2 stays under 1 mV while CK rises at the end of Q1 (row lat2_quiet).

LAT1 rises with the CK edge that ends the Q1 half and falls with the end of
Q2. LAT2 rises one delay buffer after the Q2P fall and falls two buffers after
the CK fall inside Q1, while Y2 is still held by its reset switch, because the
latch reset kicks the preamp outputs. The divider state keeps LAT2 low when CK
rises at the end of Q1. D1 and D2 are held by the comparators' set-reset stages until the next
decision, so the decoders and the outputs see them through the whole amplify
phase. QZ clears the opamp inputs to VCMI for 0.4 to 0.5 ns in each
non-overlap gap.

5 Design
========

5.1 RC-matched sampling
-----------------------

Each input is bootstrapped on Q3 by one gate booster (1 pF MIM, tracking-assist
devices), whose gate line drives both the MDAC1 switch SM and the sub-ADC1
switch SS of that side. Each path lags the input by Rin(C + Ctop) +
Rbp(C + Cisland). SM and SS are sized by their series capacitance (W = 20 and
4.05 um, ratio 4.94 against 551/112 fF), and each bottom-plate switch by its
whole island (X1 W = 144 um, Y1 W = 24 um), which puts both time constants at
18 ps at ss_cold. On the schematic the Y1 width sweep puts the null of the
skew near W = 23 um (section 7); on the extracted sampler the sub-ADC1 paths
sample 3.5 to 6.3 ps after MDAC1, and the path difference stays under 1.5 mV
at every corner.

5.2 Stages and opamp
--------------------

Stage 1 has Cs = Cf = 0.5 pF a side; stage 2 has Cs = Cf = 0.35 pF, with Cf
kept on the opamp output in both phases. The opamp is a low-Vt PMOS-input
folded cascode into class-A Miller output stages (0.6 pF, res_high_po nulling
resistor), 91.5 dB of DC gain and 214 MHz loaded GBW at tt. Its
switched-capacitor CMFB steers a fraction of the current (gm_cm 0.22 to 0.26
gm1), and a 1/16 replica of one first-stage half sets the steering reference,
so the output common mode stays within 5 mV of VCM at every corner. The opamp
inputs are cleared to VCMI for 0.4 ns in each non-overlap gap, because charge
left there by one stage otherwise moved the stage-2 gain by 1.5%.

5.3 Comparators and logic
-------------------------

Each comparator has a low-Vt PMOS preamp with 20 kohm loads (gain 4 to 5), a
regenerative latch that LAT resets, and a ratioed set-reset stage that holds
the decision. A 35 fF MOS capacitor slows the internal latch clock, because a
fast reset kicked the latch nodes 0.1 V below VSS and put 1.997 V across a
reset device at ff_hot. The thresholds come from C1b/C1a = 1/4, with C1a
built of four 25 fF units. The logic (rtl/control.sv, 62 kit cells) divides CK by two,
generates non-overlapping phases from delay-buffer chains, and decodes one DAC
switch for each amplify phase. Sub-ADC1's preamp inputs are crossed at the top
level, so one decoder serves both stages.

5.4 Layout
----------

The drawn sampler is 89.1 by 170.8 um. The N half is drawn once and mirrored
about the cell's axis for the P half. Cs and Cf of each side share one column
of eight 7.74 um MIM units in the order Cs Cf Cf Cs Cf Cs Cs Cf, with a dummy
at each end, under one metal4 top-plate strap (X1), so both centroids sit at
the column centre. Each comparator's four C1a units and its C1b unit form one
column with C1b at the centre and dummies at the ends. Grounded metal3 shields
keep the plate buses off X1 and the other comparator's island. One Q3P spine
in metal1 and metal2 runs across both halves under every bottom-plate gate,
and the X1 and Y1 switches use the same 6 um fingers, so the two islands open
together (1186 to 1197 ohm from the Q3P pin to any finger's gate in an RC
extraction). The input trunk branches 2 um wide to SM and 0.4 um wide to SS,
so each branch's resistance scales inversely with the capacitance it charges.
On the extracted sampler Cs/Cf is 1.00008 on each side (``make caps``), with
25.7 fF of wiring between X1 and each plate net.

6 Plots
=======

The first plot shows the rebuilt input of the typ bench at tt and its error
against the applied sine; the second the stage-1 residue of the residue bench
at tt and its error. Both were drawn by arete/plots.py from the records of the
CI run of this tree, with the extracted sampler (``make plots`` reruns them).

.. image:: reconstruction_tt.png

.. image:: residue_tt.png

The drawn sampler (``make layout-png``):

.. image:: sampler_layout.png

7 Crossings, mismatch and sweeps
================================

These runs are make targets outside CI. Their tables are generated from the
run's values and committed with the generator (arete/tables.py).

7.1 Crossings
-------------

``make crossings`` runs the sampling, stability, threshold (no mismatch),
startup, phases and corners benches at each crossing of the specification's
ranges that the locked corners leave out: ss at 1.71 V and 85 C, ss at 1.89 V
and -40 C, ff at 1.71 V and 85 C, ff at 1.89 V and -40 C, sf and fs at 1.8 V
and 27 C, ss at 1.71 V and -40 C with res and cap low, and ff at 1.89 V and
85 C with res and cap high.

.. include:: crossings.rst

Every specification row holds at every crossing. The design rule on device
voltages does not: the corners bench puts 2.079 V (ss, 1.71 V, -40 C, res and
cap low) and 2.051 V (sf, 1.8 V, 27 C) across the gate and drain of the Cf
output switch xmcfpn, and 1.981 V across a set-reset device of a sub-ADC1
comparator at ss, 1.89 V, -40 C. These stand open in signoff/pending. The
whole front end at ss, 1.71 V, -40 C with res and cap low rebuilds its input to
0.93 LSB, the smallest margin of any corner. The threshold search with no
mismatch gave 1.17 mV at every crossing (run logs of the threshold bench; the
row printed no value, because signoff took a figure that small for one that
lacks its unit, and the bench now declares it as printed).

7.2 Mismatch of the sampling paths
----------------------------------

``make mismatch`` runs the path difference and the capacitor ratios of the
extracted sampler over 10 fixed-seed samples at tt (seeds 1 to 10). The
residue error that the stage-1 gain error leaves is 1.6 V times the relative
gain error, from the measured Cs/Cf of both sides.

.. include:: mismatch.rst

7.3 Comparator thresholds in the real networks
----------------------------------------------

CI searches the thresholds in the stand-in networks of the threshold bench.
``make threshold-network`` searches them in the real stage1, mdac and bias
cells with the kit-cell phase generator and the opamp left out, at about 4 CPU
minutes a sample.

.. include:: threshold_network.rst

7.4 Y1 bottom-plate width
-------------------------

``make sweep-bottom-plate`` runs the sampling bench on the schematic sampler
with the Y1 switches at 19.2, 24 and 28.8 um. A positive skew means that the
sub-ADC1 path samples after MDAC1.

.. include:: sweep_bottom_plate.rst

8 Limitations
=============

- The real-number model, its SNDR and SFDR, the logic's own bench and the
  OpenROAD flow are not built yet.
- CI searches the comparator thresholds in stand-in networks (section 7.3).
- The kit cells run from their netlists, which carry no junction areas, so
  their inner nodes overshoot (cell_device_voltage_v up to 2.38 V).
- A 100 us supply ramp of the whole front end was not simulated; a staircase
  supply stood in for it.
- The boost-capacitor fault is not drawn in the layout yet.
