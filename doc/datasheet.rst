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

Every figure in this datasheet comes from ngspice on the schematic, with
junction areas and estimated wire loads, run through ``signoff sim`` or
``signoff run`` with the bench named beside it. No block is drawn yet, and the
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
residue clipped to +/-Vref. RESETB must stay low for at least 1 us after the
supplies are up, because the bias needs up to 0.55 us to start and the opamp
must not leave reset without its current.

3 Characteristics
=================

The table below gives the specification's rows at the corners tt (1.8 V,
27 C), ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 85 C), from one
whole ``signoff run signoff/frontend.toml``. The comparator figure is the
worst of 20 fixed-seed mismatch samples at each corner.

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
     - 0.18
     - (tt only)
     - (tt only)
     - typ
   * - rebuilt input error, 8 conversions at 43.75 MHz (LSB)
     - 1
     - 0.18
     - 0.31
     - 0.38
     - corners
   * - sampled-voltage difference of the two paths (mV)
     - 10
     - 0.41
     - 0.67
     - 0.34
     - sampling
   * - stage-1 residue error, offset removed (mV)
     - 2
     - 0.66
     - 0.62
     - 0.86
     - residue
   * - opamp phase margin, worst of four loops (deg)
     - 60 min
     - 70.2
     - 72.4
     - 70.2
     - stability
   * - comparator threshold error, worst of 20 samples (mV)
     - 80
     - 27.8
     - 19.0
     - 55.4
     - threshold
   * - bias start-up after a 100 ns or 100 us ramp (us)
     - 2
     - 0.38
     - 0.55
     - 0.30
     - startup
   * - supply current (mA)
     - 2.8 at tt
     - 1.70
     - 1.01
     - 2.68
     - typ, corners
   * - output common mode of the first recorded conversion, error (mV)
     - (none)
     - 15.4
     - 36.9
     - 17.9
     - corners
   * - worst own device voltage, Vgs, Vgd or Vds (V)
     - 1.98 at ff_hot
     - 1.895
     - 1.935
     - 1.991
     - corners

At tt the opamp with its CMFB takes 1.37 mA (stability bench), each comparator
about 67 uA with its bias current (threshold bench) and the logic 0.03 mA
(typ bench).

4 Timing
========

One conversion takes two CK periods: Q1 (stage 1 tracks the input on Q3, then
sub-ADC1 resolves on Q4) and Q2 (MDAC1 amplifies while stage 2 tracks). The
phase generator is built of kit cells and its edges depend on the corner. The
table below gives the spacings that the design relies on, from the phases
bench at each corner.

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
     - 1.95
     - 1.16
   * - non-overlap, Q1 fall to Q2 rise
     - 1 to 3
     - 1.43
     - 1.97
     - 1.22
   * - Q3 fall after Q3P fall (bottom-plate sampling)
     - about 0.5
     - 0.47
     - 0.51
     - 0.38
   * - Q4 rise after Q3 fall
     - over 0
     - 1.16
     - 1.59
     - 1.01
   * - Q4 fall after LAT1 rise
     - at least 1
     - 1.65
     - 2.10
     - 1.43
   * - Q2 fall after Q2P fall
     - about 0.5
     - 0.38
     - 0.45
     - 0.31
   * - QZ fall before Q1 rise
     - over 0
     - 0.35
     - 0.49
     - 0.40

LAT1 rises with the CK edge that ends the Q1 half and falls with the end of
Q2. LAT2 rises at the Q2P fall and falls at the CK fall inside Q1, while Y2 is
still held by its reset switch, because the latch reset kicks the preamp
outputs. D1 and D2 are held by the comparators' set-reset stages until the next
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
18 ps at ss_cold. The difference of the sampled voltages stays under 0.5 mV at
every corner (sampling bench).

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
the decision. The thresholds come from C1b/C1a = 1/4, with C1a built of four
25 fF units. The logic (rtl/control.sv, 61 kit cells) divides CK by two,
generates non-overlapping phases from delay-buffer chains, and decodes one DAC
switch for each amplify phase. Sub-ADC1's preamp inputs are crossed at the top
level, so one decoder serves both stages.

6 Plots
=======

The first plot shows the rebuilt input of the typ bench at tt and its error
against the applied sine; the second the stage-1 residue of the residue bench
at tt and its error (``make plots``).

.. image:: reconstruction_tt.png

.. image:: residue_tt.png

7 Limitations
=============

- The sampler is not drawn, so no figure comes from an extracted layout, and
  the rows that the specification judges on the extracted network are judged
  on the schematic only.
- The real-number model, its SNDR and SFDR, the logic's own bench and the
  OpenROAD flow are not built yet.
- The worst device voltage at ff_hot is 1.991 V against the 1.98 V design
  rule (corners bench), on latch devices of the sub-ADC2 comparators, whose
  internal nodes ring 0.01 to 0.05 V past the rails on the latch edges.
- The threshold bench builds each sub-ADC network from kit devices in the
  deck, whose switch sizes are not those of the sampler and mdac cells, and
  drives the phases from buffered sources with the logic's edges instead of
  the kit-cell generator.
- RESETB must stay low for 1 us after power-up (section 2).
