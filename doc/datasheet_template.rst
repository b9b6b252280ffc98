.. ------------------------------------------------------------------------------
.. datasheet_template.rst    Source of the generated datasheet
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
network. The raw codes D1 and D2 go to the digital correction, and an output
register hands the back end both codes of one sample as one word with its
clock.

The sampling network (both bootstrapped paths, their MIM capacitors and the
bottom-plate switches) is drawn in Magic (layout/sampler.tcl), and every bench
runs its extracted netlist. The other blocks run as schematics with junction
areas and estimated wire loads. Every transistor figure comes from ngspice
through ``signoff run`` with the bench named beside it. A real-number
SystemVerilog model, fitted at each corner to the transistors, carries the
long 43 MHz records that give SNDR and SFDR. The logic goes through the kit's
stock OpenROAD flow.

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

The logic top (rtl/frontend_logic.sv) adds the output register to the phase
generator. The register is not in the transistor netlist (spice/control.spice
holds the phase generator and decoders), so the transistor benches record D1
and D2 directly, and the register is verified in the logic testbench and the
flow. Its own pins are given below.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - DOUT[3:0]
     - output
     - aligned word {D1[1:0], D2[1:0]} of one sample, 0101 in reset
   * - DCLK
     - output
     - word clock, 10 MHz, low in reset

Every register takes the CK fall. DOUT changes two CK periods after the
sample's Q3P fall, and DCLK rises one CK period later (150 ns after the
sampling instant), in the middle of the word. The back end takes DOUT at the
DCLK rise, so the latency is three CK periods. After RESETB is released the
first DCLK word holds no sample, and each later word holds the samples in
order, right from the third sample after the release (power-up bench).

3 Characteristics
=================

The tables below give every row of the specification and of the project's
configurations with the least, typical (tt) and greatest figure over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res and cap high) and
ff_hot (ff, 1.89 V, 85 C, res and cap low), from {{run}}. Every transistor
bench runs the extracted sampler and the schematics of the other blocks
("extracted sampler" below). The model rows come from the real-number model
fitted at that corner, and the logic and flow rows from the logic's own runs.
The comparator figure is the worst of 20 fixed-seed mismatch samples at each
corner, searched by the threshold bench in the front end's own cells, with the
phase generator's output cells driven at its edges of that corner (section 8.3
gives the search with the kit-cell phase generator). A row marked pending is
listed in section 9.

{{table:frontend}}

The drawn sampler alone is judged in its own configuration, with zero DRC
errors in Magic and KLayout and an LVS match.

{{table:sampler}}

The table below gives further figures that the benches printed in the same
run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - skew of the sub-ADC1 paths behind MDAC1, high and low comparator (ps)
     - {{sampling.skew_high_ps@tt|.1f}}, {{sampling.skew_low_ps@tt|.1f}}
     - {{sampling.skew_high_ps@ss_cold|.1f}}, {{sampling.skew_low_ps@ss_cold|.1f}}
     - {{sampling.skew_high_ps@ff_hot|.1f}}, {{sampling.skew_low_ps@ff_hot|.1f}}
     - sampling
   * - supply current of the whole front end (mA)
     - {{corners.supply_ma@tt|.2f}}
     - {{corners.supply_ma@ss_cold|.2f}}
     - {{corners.supply_ma@ff_hot|.2f}}
     - corners
   * - output common mode of the first recorded conversion, error (mV)
     - {{corners.cm_error_mv@tt|.1f}}
     - {{corners.cm_error_mv@ss_cold|.1f}}
     - {{corners.cm_error_mv@ff_hot|.1f}}
     - corners
   * - output common mode at the operating point, no signal, settled in the Q2 and Q1 configurations, error (mV)
     - {{stability.tran_cm_error_q2_mv@tt|.1f}}, {{stability.tran_cm_error_q1_mv@tt|.1f}}
     - {{stability.tran_cm_error_q2_mv@ss_cold|.1f}}, {{stability.tran_cm_error_q1_mv@ss_cold|.1f}}
     - {{stability.tran_cm_error_q2_mv@ff_hot|.1f}}, {{stability.tran_cm_error_q1_mv@ff_hot|.1f}}
     - stability
   * - opamp DC gain (dB) and loaded GBW (MHz)
     - {{stability.dc_gain_db@tt|.1f}}, {{stability.gbw_loaded_mhz@tt|.0f}}
     - {{stability.dc_gain_db@ss_cold|.1f}}, {{stability.gbw_loaded_mhz@ss_cold|.0f}}
     - {{stability.dc_gain_db@ff_hot|.1f}}, {{stability.gbw_loaded_mhz@ff_hot|.0f}}
     - stability
   * - kit-cell device voltage, Vgs, Vgd or Vds, from netlists without junction areas (V)
     - {{corners.cell_device_voltage_v@tt|.2f}}
     - {{corners.cell_device_voltage_v@ss_cold|.2f}}
     - {{corners.cell_device_voltage_v@ff_hot|.2f}}
     - corners
   * - rms noise that Cs and Cf sample, differential (uV)
     - {{model.noise_sampling_uv@tt|.0f}}
     - {{model.noise_sampling_uv@ss_cold|.0f}}
     - {{model.noise_sampling_uv@ff_hot|.0f}}
     - model (.noise)
   * - rms noise that stage 2 samples, and at the stage-2 output (uV)
     - {{model.noise_stage2_sampled_uv@tt|.0f}}, {{model.noise_amplify2_uv@tt|.0f}}
     - {{model.noise_stage2_sampled_uv@ss_cold|.0f}}, {{model.noise_amplify2_uv@ss_cold|.0f}}
     - {{model.noise_stage2_sampled_uv@ff_hot|.0f}}, {{model.noise_amplify2_uv@ff_hot|.0f}}
     - model (.noise)
   * - sub-ADC1 paths behind MDAC1 as the model bench fits them (ps)
     - {{model.skew_high_ps@tt|.1f}}, {{model.skew_low_ps@tt|.1f}}
     - {{model.skew_high_ps@ss_cold|.1f}}, {{model.skew_low_ps@ss_cold|.1f}}
     - {{model.skew_high_ps@ff_hot|.1f}}, {{model.skew_low_ps@ff_hot|.1f}}
     - model

4 Timing
========

One conversion takes two CK periods: Q1 (stage 1 tracks the input on Q3, then
sub-ADC1 resolves on Q4) and Q2 (MDAC1 amplifies while stage 2 tracks). The
phase generator is built of kit cells and its edges depend on the corner. The
table below gives the spacings that the design relies on, from the phases
bench at each corner in {{run}}.

.. list-table::
   :header-rows: 1

   * - spacing (ns)
     - needed
     - tt
     - ss_cold
     - ff_hot
   * - non-overlap, Q2 fall to Q1 rise
     - 1 to 3
     - {{phases.no_overlap_ns@tt|.2f}}
     - {{phases.no_overlap_ns@ss_cold|.2f}}
     - {{phases.no_overlap_ns@ff_hot|.2f}}
   * - non-overlap, Q1 fall to Q2 rise
     - 1 to 3
     - {{phases.no_overlap_2_ns@tt|.2f}}
     - {{phases.no_overlap_2_ns@ss_cold|.2f}}
     - {{phases.no_overlap_2_ns@ff_hot|.2f}}
   * - Q3 fall after Q3P fall (bottom-plate sampling)
     - about 0.5
     - {{phases.q3_after_q3p_ns@tt|.2f}}
     - {{phases.q3_after_q3p_ns@ss_cold|.2f}}
     - {{phases.q3_after_q3p_ns@ff_hot|.2f}}
   * - Q4 rise after Q3 fall
     - over 0
     - {{phases.q4_after_q3_ns@tt|.2f}}
     - {{phases.q4_after_q3_ns@ss_cold|.2f}}
     - {{phases.q4_after_q3_ns@ff_hot|.2f}}
   * - Q4 fall after LAT1 rise
     - at least 1
     - {{phases.q4_after_lat1_ns@tt|.2f}}
     - {{phases.q4_after_lat1_ns@ss_cold|.2f}}
     - {{phases.q4_after_lat1_ns@ff_hot|.2f}}
   * - Q2 rise after Q4 fall
     - at least 0.2
     - {{phases.q2_after_q4_ns@tt|.2f}}
     - {{phases.q2_after_q4_ns@ss_cold|.2f}}
     - {{phases.q2_after_q4_ns@ff_hot|.2f}}
   * - Q2 fall after Q2P fall
     - about 0.5
     - {{phases.q2_after_q2p_ns@tt|.2f}}
     - {{phases.q2_after_q2p_ns@ss_cold|.2f}}
     - {{phases.q2_after_q2p_ns@ff_hot|.2f}}
   * - LAT2 rise after Q2P fall
     - at least 0.2
     - {{phases.lat2_after_q2p_ns@tt|.2f}}
     - {{phases.lat2_after_q2p_ns@ss_cold|.2f}}
     - {{phases.lat2_after_q2p_ns@ff_hot|.2f}}
   * - QZ fall before Q1 rise
     - over 0
     - {{phases.qz_before_q1_ns@tt|.2f}}
     - {{phases.qz_before_q1_ns@ss_cold|.2f}}
     - {{phases.qz_before_q1_ns@ff_hot|.2f}}

The smallest of these gaps is a row of the project's configuration
(phase_gaps, at least 0.2 ns). Over the crossings of the supply, temperature
and process ranges it is 0.24 ns, at fs, 1.8 V, 27 C (phases bench, section
8.1). LAT2 stays under 1 mV while CK rises at the end of Q1 (row lat2_quiet).

LAT1 rises with the CK edge that ends the Q1 half and falls with the end of
Q2. LAT2 rises one delay buffer after the Q2P fall and falls two buffers after
the CK fall inside Q1, while Y2 is still held by its reset switch, because the
latch reset kicks the preamp outputs. The divider state keeps LAT2 low when CK
rises at the end of Q1. D1 and D2 are held by the comparators' set-reset stages until the next
decision, so the decoders and the outputs see them through the whole amplify
phase. QZ clears the opamp inputs to VCMI for 0.4 to 0.5 ns in each
non-overlap gap.

The logic's own testbench (benches/logic) runs the synthesised logic as the
kit's Verilog cell models with typical Liberty delays around the real-number
model, for 263 conversions of a 43 MHz sine after a reset. It checks that Q1
and Q2 never overlap, that Q3P falls before Q3, that Q4 falls after LAT1
rises, that exactly one DAC switch is on in each amplify phase, and that every
output word holds the model's codes of its sample at the stated latency. The
reset test starts with every net unknown and counts the outputs still unknown
after RESETB is released. The stock OpenROAD flow (flow/run.sh, sky130hd)
places and routes the logic with its delay cells kept, and times it at the
slow and fast corners with a 5% derate.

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
skew near W = 23 um (section 8); on the extracted sampler the sub-ADC1 paths
sample 3.1 to 6.3 ps after MDAC1, and the path difference stays under 1.6 mV
at every corner (section 3).

5.2 Stages and opamp
--------------------

Stage 1 has Cs = Cf = 0.5 pF a side; stage 2 has Cs = Cf = 0.35 pF, with Cf
kept on the opamp output in both phases. The opamp is a low-Vt PMOS-input
folded cascode into class-A Miller output stages (0.6 pF, res_high_po nulling
resistor), 91.5 dB of DC gain and 214 MHz loaded GBW at tt. Its
switched-capacitor CMFB steers a fraction of the current (gm_cm 0.22 to 0.26
gm1), and a 1/16 replica of one first-stage half sets the steering reference,
so that at the operating point, with no signal and settled in either amplify
configuration, the output common mode stays within 5 mV of VCM at every
corner (stability bench, section 3). With a full-scale input it moves with the
signal from sample to sample and does not stay within 5 mV of VCM: section 3
gives its error at the first recorded conversion, and no requirement bounds
it. The opamp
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

6 Real-number model
===================

The model (model/frontend_model.sv) follows the equations below, with one
event a step. At the Q3P fall each path takes the input at its own delay,
v(t - tau), where the MDAC1 delay moves with the input,
tau_m + tau1 v + tau2 v^2, which gives the second- and third-order tracking
distortion. Sub-ADC1 decides on its own sample at the LAT1 rise against its
two thresholds. MDAC1 forms gain*v - dac*D1*Vref + offset, and the shared
opamp output moves towards it from where the last amplify phase left it,
slewing first and then settling exponentially, so the error at the end of Q2
depends on the step that each conversion makes. Stage 2 repeats this on the
stage-1 residue, and an ideal 8-bit back end quantises the stage-2 residue
over +/-Vref, which completes a 10-bit result. Seeded Gaussian noise is added
at each stage's sample, and the sampling clock carries 1 ps rms of jitter
(assumed, not measured).

The model bench (arete/model_bench.py) fits every parameter at its corner from
its own transistor runs: the whole front end at nine DC levels, one a
conversion from the first after the release (gain, DAC step and offset from
four of them, slew rate and time constant from the amplify phase with the
largest step), both stage-1 paths sampling a full-scale 43.75 MHz sine, each
sample against its own Q3P fall, in 10 ps steps around each sampling instant
at reltol 3e-4 (path delays and tracking terms, read-outs calibrated at five
DC levels from -0.8 to +0.8 V), and .noise runs of the tracking sampler and of
both amplify configurations. ngspice has no periodic noise analysis, so the
noise is an estimate: each sampled voltage's .noise is integrated from 10 kHz
to 100 GHz, which takes in kT/C and the whole band that the sample sees. The
stage-1 figure is the noise that Cs and Cf sample, and the stage-2 figure adds
the opamp's stage-1 amplify noise that stage 2 samples and, referred back by
its gain, the stage-2 amplify noise that the next stage samples. The
comparator thresholds are held at +/-Vref/4, because the redundancy takes
their errors (section 3) without any change of the result. The model then
runs a coherent record of 1024 samples and 307 cycles (42.998 MHz) in
Verilator.

The model's stage-1 residue is compared with the transistors' twice, with the
model's noise and jitter off, because the transients are noiseless. The first
comparison takes the four DC levels that the fit did not use (+/-0.78, -0.30
and 0.05 V). The second takes every sample of a full-scale 43.75 MHz record
of the whole front end (35 cycles in 8 conversions after two warm-up
conversions, refined like the sampling run), where the model takes each
sample at the transistors' own Q3P fall, with their D1, and starts each
amplify phase where theirs started. The row model_agreement is the larger of
the two differences, and a row of the project's own (model_third_harmonic)
limits the third harmonic of the record's difference to 0.25 mV. In the run
of section 3 the record gives the larger difference at every corner, and
both rows are met (table below).

The table below gives the fitted parameters of each corner, from the run of
section 3 (``make model`` fits them anew).

.. include:: model_parameters.rst

SNDR and SFDR of the model and its agreement with the transistors at each
corner are given below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB)
     - {{model.sndr_db@tt|.2f}}
     - {{model.sndr_db@ss_cold|.2f}}
     - {{model.sndr_db@ff_hot|.2f}}
   * - SFDR (dB)
     - {{model.sfdr_db@tt|.2f}}
     - {{model.sfdr_db@ss_cold|.2f}}
     - {{model.sfdr_db@ff_hot|.2f}}
   * - stage-1 residue, model against transistors at the four DC levels (mV)
     - {{model.agreement_levels_mv@tt|.3f}}
     - {{model.agreement_levels_mv@ss_cold|.3f}}
     - {{model.agreement_levels_mv@ff_hot|.3f}}
   * - stage-1 residue, model against transistors over the 43.75 MHz record (mV)
     - {{model.agreement_record_mv@tt|.3f}}
     - {{model.agreement_record_mv@ss_cold|.3f}}
     - {{model.agreement_record_mv@ff_hot|.3f}}
   * - model_agreement, the larger of the two (mV, at most 1)
     - {{model.residue_agreement_mv@tt|.3f}}
     - {{model.residue_agreement_mv@ss_cold|.3f}}
     - {{model.residue_agreement_mv@ff_hot|.3f}}
   * - model_third_harmonic, third harmonic of the record's difference (mV, at most 0.25)
     - {{model.third_harmonic_mv@tt|.3f}}
     - {{model.third_harmonic_mv@ss_cold|.3f}}
     - {{model.third_harmonic_mv@ff_hot|.3f}}

7 Plots
=======

The first plot shows the rebuilt input of the typ bench at tt and its error
against the applied sine, the second the stage-1 residue of the residue bench
at tt and its error. Both were drawn by arete/plots.py from the records of the
run of section 3, with the extracted sampler.

.. image:: reconstruction_tt.png

.. image:: residue_tt.png

The path difference of the sampling bench at tt against the input frequency,
at every frequency up to 80 MHz that keeps the eight samples 3/8 of a cycle
apart (``make path-frequency``, extracted sampler):

.. image:: path_frequency_tt.png

The worst comparator threshold error of each mismatch sample at each corner,
from the threshold bench (the front end's own cells) of the run of section 3:

.. image:: threshold_spread.png

The model's spectrum at the corner with the lowest SNDR, from the model runs
of the run of section 3 (``make model`` draws it anew):

.. image:: model_spectrum.png

The drawn sampler (``make layout-png``):

.. image:: sampler_layout.png

8 Crossings, mismatch and sweeps
================================

These runs are make targets outside CI. Their tables are generated from the
run's values and committed with the generator (arete/tables.py).

8.1 Crossings
-------------

``make crossings`` runs the sampling, stability, threshold (no mismatch),
startup, phases and corners benches at each crossing of the specification's
ranges that the locked corners leave out: ss at 1.71 V and 85 C, ss at 1.89 V
and -40 C, ff at 1.71 V and 85 C, ff at 1.89 V and -40 C, sf and fs at 1.8 V
and 27 C, ss at 1.71 V and -40 C with res and cap low, and ff at 1.89 V and
85 C with res and cap high.

.. include:: crossings.rst

The table comes from ``make crossings`` on a clean clone of commit 0997b45.
It has no phase_margin row, because the stability bench gave no phase margin
at ss, 1.71 V, -40 C with res and cap low: in its settling transient the
opamp outputs of both amplify configurations sit at VDDA, so the bench
refuses the operating point. The other seven crossings give 67.1 to 73.4 deg
(run logs of the stability bench), and the corners bench at the same crossing
rebuilds its input to 0.26 LSB. This stands open in signoff/pending
(crossing_phase_margin). Every other row holds at every crossing, and every
device of the front end's own cells stays within the design rule of 1.98 V
(1.969 V at worst, ff, 1.89 V, -40 C, corners bench). The first recorded
conversion's output common mode is 46.5 mV off VCM at ss, 1.71 V, -40 C with
res and cap low (corners bench).

8.2 Mismatch of the sampling paths
----------------------------------

``make mismatch`` runs the path difference and the capacitor ratios of the
extracted sampler over 10 fixed-seed samples at tt (seeds 1 to 10). The
residue error that the stage-1 gain error leaves is 1.6 V times the relative
gain error, from the measured Cs/Cf of both sides.

.. include:: mismatch.rst

8.3 Comparator thresholds with the kit-cell phase generator
-----------------------------------------------------------

CI searches the thresholds in the front end's own cells with the phase
generator's output cells driven at its edges of each corner
(benches/phase_edges.csv, ``make phase-edges``). ``make threshold-network``
searches them in the same cells with the kit-cell phase generator itself and
the opamp left out, at about 4 CPU minutes a sample.

.. include:: threshold_network.rst

8.4 Y1 bottom-plate width
-------------------------

``make sweep-bottom-plate`` runs the sampling bench on the schematic sampler
with the Y1 switches at 19.2, 24 and 28.8 um. A positive skew means that the
sub-ADC1 path samples after MDAC1.

.. include:: sweep_bottom_plate.rst

9 Open items
============

The items below are not met or not built yet. Each is printed by every CI
run, and none is waived.

{{table:pending}}

The kit cells run from their netlists, which carry no junction areas, so their
inner nodes overshoot (the kit-cell device voltage of section 3).
