.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

==========================
arete-sampler: design notes
==========================

Each failure met while designing is listed with the run that showed it, its
cause and its fix. Figures are from ngspice on the schematic unless a note
names the extracted sampler. Open items are marked so and also stand in
signoff/pending or the README.

1 Kit devices
=============

1.1 Long-channel PMOS nearly off at ss_cold
-------------------------------------------

An operating point of single devices (Vsg = 0.9 V) gave a threshold of 1.05 V
for pfet_01v8 at L = 2 um (tt) and 1.16 V at ss_cold. The first bias core, with
regular PMOS mirrors, stuck at 0.5 uA a branch at ss_cold, and the first
comparator preamp pair (gates at VCMI) lost its tail headroom and gave a gain
of 0.8. Every analog PMOS whose headroom matters is now pfet_01v8_lvt
(threshold 0.57 to 0.67 V at ss_cold): the bias mirrors, the opamp, the
comparator pair and latch, and the mid-rail switches.

1.2 Kit cell netlists without junction areas
--------------------------------------------

The device-voltage check of the typ bench (tt) found 2.25 V across an NMOS of a
decoder nand2_1. Its inner stack node swung to -0.46 V when Q2 fell. The kit's
cell netlists carry no as, ad, ps or pd, so that node holds almost no
capacitance and follows the gate coupling alone. The check now reports the
devices inside kit cells apart (cell_device_voltage_v) from the project's own
(device_voltage_v). This is open: the figure of the kit cells is printed and
gates nothing.

2 Logic
=======

2.1 Q3P glitch at the end of the Q1 half
----------------------------------------

The phase bench (tt) showed Q3 and Q3P high for 0.4 ns after CK rose at the end
of the Q1 half: CK rose while the divider still held Q1. A Q3P pulse there
would reset X1 and Y1 after sampling and lose the sample. CK delayed by five
buffers now gates Q3P and Q3, and it is still low at that edge.

2.2 Q4 falling with LAT1
------------------------

With Q4 taken from CK low and Q1, it fell 0.5 to 1.0 ns after LAT1 rose,
against the 1 ns of design-review finding R6 (0.9 ns at ff_hot). Q4 now runs
on the delayed CK low, gated by the Q1 feedback line, and falls 1.4 ns (ff_hot)
to 2.0 ns (ss_cold) after LAT1.

2.3 Q3 and Q3P falling together
-------------------------------

One delay buffer between them gave only 0.15 ns at tt, because the Q3P driver
carries the bottom-plate switches. Q3 now follows CK delayed by two buffers,
0.43 ns after Q3P (phase bench, tt).

2.4 LAT2 on the heels of Q2P
----------------------------

LAT2 rose 45 ps after Q2P fell at ff_hot and 34 ps at ff, 1.89 V, -40 C
(phases bench), because it came from Q2P's own logic through two gates. One
delay buffer behind the inverter now holds it 0.34 ns or more behind Q2P at
every crossing. The smallest gap of any pair of edges is a row of the
project's configuration (phase_gaps, at least 0.2 ns), 0.22 ns at fs, 1.8 V,
27 C.

2.5 LAT2 pulse at the end of Q1
-------------------------------

LAT2 was formed from CK and the inverse of Q2P, so it also rose when CK rose at
the end of Q1, before Q2P had risen, and stayed high for 2.5 ns once the delay
buffer of section 2.4 was in (threshold search, tt). D2 then changed in the
last few hundred ps of Q1 and switched the stage-2 DAC 0.16 ns after the next
stage had sampled. LAT2 is now also gated by the divider state and by CK two
buffers late, and stays under 1 mV there at every corner and crossing run
(phases bench, row lat2_quiet).

3 Bias
======

3.1 Bias current over corners
-----------------------------

The constant-gm core gives 19.8 uA to the opamp at tt, 13.3 uA at ss_cold and
29.3 uA at ff_hot (start-up bench). The opamp and comparators were designed and
checked with this spread through the real bias block.

3.2 Dead state of the core
--------------------------

The operating point of a bench can find the zero-current state of the core.
The start-up bench shows the core leaving it within 0.55 us of either supply
ramp. Released before that, the opamp stayed at the rail until its own bias
line had settled, which section 4.8 traced and fixed: with RESETB tied high
through a 100 ns ramp the codes are right from the third conversion after the
bias runs (power-up bench, ss_cold). The block benches still start the core in
its running state with a nodeset.

4 Opamp
=======

4.1 Output common mode at the corners
-------------------------------------

The first cut held the output common mode 115 mV high at ss_cold and 189 mV
low at ff_hot (stability bench, operating point). The input tail current
follows its own Vsd over the corners and the steering pair was too weak to
absorb the difference. A 1/16 replica of one first-stage half now drives the
reference gates of the steering pair, so the main halves balance where the
switched-capacitor CMFB puts the output at VCM. The error is now -3.1 mV (tt),
-1.2 mV (ss_cold) and -4.9 mV (ff_hot).

4.2 Settling
------------

A 1.6 V step settled to 0.2 mV in 47 to 48 ns. The class-A outputs slewed
unevenly and kicked the common mode. The cascode branch now carries more than
half the tail, so no cascode cuts off while slewing, and the output loads
carry 355 uA. The stage-1 step settles in 22.0 ns (tt), 35.1 ns (ss_cold) and
16.4 ns (ff_hot) (settling bench).

4.3 Replica devices in other model bins
---------------------------------------

A replica scaled in width gave 8% more current density than the main devices,
because the kit models are binned by width, and the output sat 50 mV above
VCM. Every main device is now built of fingers of the replica's own width.

4.4 Reset and the cascode gate lines
------------------------------------

Switching the cascode gates in reset left the stage-1 outputs railed after
reset at ss_cold, and the near-off NMOS switch moved the held operating point
by 16 mV at ff_hot. The cascode gates are no longer switched. In reset the
first-stage outputs are parked on a scaled driver replica.

4.5 Leakage on the CMFB node at 85 C
------------------------------------

Eleven 1 um junctions on the CMFB node leaked about 1.3 pA each at ff_hot, and
the 1 Gohm hold of the stability bench moved the operating point by 14 mV. The
switches on that node are now of minimum width and 0.5 um long.

4.6 DC gain at ff_hot
---------------------

With 29.3 uA from the bias block the DC gain was 76.1 dB at ff_hot. The input
devices, drivers and output loads were lengthened, and it is 82.3 dB.

4.7 Charge left on the opamp inputs between stages
--------------------------------------------------

The typ bench (tt) gave 2.23 LSB with the first-cut opamp and 2.31 LSB with
the second. A fit of the recorded codes and residues put the stage-2 gain
1.5% low with its DAC step exact, while the residue bench put stage 1 within
0.9 mV. The waveforms showed the cause: in each non-overlap gap the opamp
inputs float, collect the switch charge of the stage that has just let go
(33 mV between them), and share it with the next summing node when it joins.
The residue bench showed the same memory in stage 1 as a 1.7 mV step between
the levels that followed a positive and a negative full-scale conversion. The
logic now drives QZ, which clears both opamp inputs to VCMI for 0.4 ns in each
gap and ends 0.35 ns before the next phase. The typ bench gives 0.18 LSB and
the residue bench 0.66 mV at tt.

4.8 Opamp bias line slow at power-up
------------------------------------

With RESETB tied high the outputs sat at the rail until 1.9 us after the supply
ramp at ss_cold (power-up bench, trial run), which looked like a latch-up of the
common-mode loop. It was the opamp's own PMOS bias line, about 12 pF of gates
charged from a 10 uA reference branch, slewing at 0.8 mV/ns. The reference
branch now carries 40 uA (29 uA more supply), and the codes come right within
the first two conversions after the bias runs and after a reset pulse at tt,
ss_cold and ff_hot.

5 Comparator
============

5.1 Diode loads gave a preamp gain of 2
---------------------------------------

NMOS diode loads pushed the pair into triode or matched its gm. 20 kohm
res_high_po loads give a gain of 4 to 5.3 over the corners.

5.2 Sub-ADC2 threshold shifted by the reset edge
------------------------------------------------

Both sub-ADC2 thresholds sat 3.2 mV too wide (threshold bench, tt). The Y2
reset switch opened on the same Q1 edge as the reference switches of C1b, and
took part of their charge. The Y2 reset now runs on Q1P, 0.5 ns ahead.

5.3 Random spread at ff_hot (open)
----------------------------------

The threshold bench with 20 mismatch samples gives 8 to 12 mV (one sigma) at
tt but 15 to 20 mV at ff_hot, with a worst error of 55.4 mV. That is inside
the 80 mV limit but above the 30 mV random line of the budget. The likely cause
is the latch offset over the lower preamp gain at ff_hot. Not fixed yet.

5.4 Latch reset kicking the preamp outputs
------------------------------------------

When LAT fell, the latch input gates dumped their channel charge into the
preamp outputs, which swung to -0.8 V (corners bench, tt), and the input pair
saw 1.97 V. A 50 fF MIM on each preamp output now holds the kick near -0.3 V.
Because the kick also reaches Y through the pair, LAT2 now ends at the CK fall
inside Q1, while Y2 is still held by its reset switch, instead of at the end
of Q1. The comparators' set-reset stages hold D2 through Q1.

5.5 Floating node of the NOR set-reset stage
--------------------------------------------

The series PMOS of the NOR set-reset stage left their middle node floating
after each decision, and gate coupling lifted it 0.12 V above VDDA (2.00 V
across one device, corners bench, ff_hot). Swapping the series order did not
help. The stage is now a pair of weak cross-coupled inverters that the latch
outputs override through NMOS devices, with no series stack.

5.6 Latch nodes past the rails
------------------------------

LATB, LATP and LATN of the sub-ADC2 comparators rang 0.01 to 0.1 V past the
rails on the latch edges, and a reset device saw 1.997 V at ff_hot against the
1.98 V rule (corners bench). When LAT falls, LATB rises and the reset devices
pull the high latch node down so fast that its fall couples the low node 0.1 V
below VSS. A 35 fF MOS capacitor on LATB slows the reset, and the worst device
now sees 1.971 V at ff_hot (corners bench, CI run). A weaker LATB pull-up did
the same but raised the rebuilt input error at ff_hot from 0.2 to 0.4 LSB, so
it was not kept. At ss, 1.89 V, -40 C a set-reset device still sees 1.981 V
(crossings, open).

6 Sampler and bootstrap
=======================

6.1 B below VSS at the Q3 rise
------------------------------

Released on the Q3 edge, the bottom node B of the boost capacitor fell to
-0.3 V while G took its charge, and two devices saw 2.2 to 2.5 V at ff_hot. B is
now held low by a delayed copy of Q3B until G has risen.

6.2 Tracking assist lifting T early
-----------------------------------

Assist devices clocked by Q3 lifted B before G had risen, so T passed VDDA with
the precharge gate at 0 V (2.0 to 2.5 V). The PMOS assist now switches on the
delayed node.

6.3 Kick of a clocked delay inverter
------------------------------------

The channel charge of a slow clocked inverter drove its output 0.1 to 0.17 V
past the rails (2.06 V at ff_hot). The delayed node is now Q3B through an
always-on pass gate.

6.4 Discharge cascode at ss_cold
--------------------------------

A W = 4 cascode over a W = 0.5, L = 0.3 pull-down saw 2.01 V at ss_cold. It is
now W = 8 over a current-limited W = 0.5, L = 0.5 pull-down (1.97 V).

6.5 B below VSS after reset at ff_hot
-------------------------------------

In the whole front end the first Q3 after reset pulled B to -0.1 V and P with
it, which put 2.01 V across xmoff (corners bench, ff_hot). The pull-down of B
is now W = 16, which halves the dip.

6.6 Sub-ADC1 bottom-plate switch sized from unit figures
--------------------------------------------------------

Sized at W = 21 from W = 1 figures, the Y1 switch left the sub-ADC1 path 5.2 ps
late at ss_cold (1.2 mV, sampling bench). A sweep put the null at W = 24.8, and
W = 24 keeps 1.5 ps for wire resistance.

6.7 Gate switch kicked above VDDA
---------------------------------

The Q3 rise kicked node P 87 mV above VDDA and put 1.99 V across the gate and
drain of xmgate at ss, 1.89 V, -40 C (sampling bench). A 9 fF MOS capacitor on P
halves the kick.

6.8 Discharge cascode at hold entry
-----------------------------------

At hold entry D fell from 1.13 to 0.83 V while G still held 2.86 V, 2.015 V
across xmcas at ss_cold. A low-Vt cascode keeps D higher (1.905 V). A
pull-down gated from QD put 2.11 V on xmin, and 68 fF on D took 80 fC from the
boost capacitor at every track entry, so neither was kept.

6.9 Bench drivers ringing Q3B
-----------------------------

The 2.018 V first reported across xmdis was Q3B itself at 2.015 V, rung up by
the sampling bench's inv_4 behind a buf_4. The bench now drives Q3 and Q3B
through the phase generator's own cells (and3_1, buf_2, inv_2), and Q3B peaks
at 1.962 V.

6.10 Cs and Cf coupling to X1 unequal in the first layout
---------------------------------------------------------

The first drawn cut gave 0.56 fF more coupling from the CS bus to X1 than from
the CF bus (0.11%), because the CS bus ran nearer X1 and the X1 path round the
bottom dummy ran beside a Cs unit only. X1 is now drawn as 24 fingers of
6 um, grounded metal3 shields separate the buses from X1, and an open copy of
the dummy path runs beside the last Cf unit. The difference is now 0.04 fF
(0.008%, extracted).

6.11 Coupling between comparator columns
----------------------------------------

The C1b bus of the +Vref/4 column ran past the Y1 path of the -Vref/4 column
and put 0.85 fF on Y1LN, and BLN put 0.30 fF on X1N (extracted). The C1b buses
now stay beside their own columns behind a second shield, which leaves 0.13
and 0.11 fF.

6.12 LVS on the capacitor arrays
--------------------------------

LVS refused Cs and Cf as one 15.6 um device against four drawn units (243.4
against 239.6 um^2), because the MIM perimeter term differs. The schematic now
lists the same four 7.74 um units per capacitor (499.6 fF at tt).

6.13 Layout design-rule traps
-----------------------------

Metal3 wider than 3 um needs 0.4 um spacing (met3.3d), metal2 must overlap via2
by 0.085 um in one direction, and a MIM capacitor needs 1.34 um to unrelated
metal3 (capm.11). A shield's via once landed on a 0.3 um line and was dropped,
which left the shield floating until the line was widened.

7 Benches and simulation
========================

7.1 Transient step and run time
-------------------------------

With TSTEP = 20 ps, 1 us of ten kit flip-flops took 5.5 minutes; with 1 ns it
took 19 s. The whole front end took 19 minutes for 1.17 us at reltol = 1e-4 and
5.5 minutes at reltol = 1e-3 with KLU (corners bench, tt). The whole-circuit
decks run at reltol = 1e-3 and gear integration.

7.2 Measurements that fail late
-------------------------------

.meas lines with param= expressions gave their value during the run and then
printed "failed" when ngspice evaluated them again, which voids a figure in
signoff. Derived figures are now formed with let and echo in the control block.

7.3 Next-stage load never connected
-----------------------------------

The bench rig's next-stage switches were written with their gates on RESP/RESN
and their sources on Q1, so the 0.5 pF load never loaded the opamp. Wired in
the kit's d g s b order, an NMOS alone then cut off above 1.2 V and left its
top plate 65 mV short of RESN (corners bench, tt, third recorded conversion).
The load now samples through a low-Vt transmission gate, and reconstruct.py
and residue.py give no figure unless the top plates end within 1 mV of
RESP/RESN (0.005 to 0.04 mV now).

7.4 Sub-ADC1 read-out through a steered preamp
----------------------------------------------

The path difference read through a two-point calibration at +/-0.6 V was
13.1 mV at ff_hot once the real comparators loaded Y1, because the preamp gate
capacitance changes as the pair steers and the read-out is no longer linear.
The sampling bench now calibrates each path at every sampled level with DC
conversions at that level and 10 mV above it, and reads 0.36 to 0.74 mV on the
schematic and 1.2 to 1.4 mV on the extracted sampler.

7.5 Kit cells kept as schematics under a parasitics key
-------------------------------------------------------

Listing the kit cells with ``parasitics = "c"`` in the configuration left the
phase generator on the kit's cell netlists (phases bench, identical edges), so
the cell device voltages still come from netlists without junction areas
(2.25 V at tt on the corners bench). This stays open.

7.6 Summing-node holds with the real loads
------------------------------------------

With the drawn sampler and the real mdac in the stability bench, the operating
point put the summing nodes 13.5 mV (tt) to 60 mV (ff_hot) off their transient
values, and the bench gave no phase margin. The extracted sampler sinks 14 pA
at X1 at tt, against 0.7 pA for the schematic, and more at 85 C, which the
1 Gohm holds could not carry. Stiffer holds alone then moved the summing nodes
with the 8 to 11 mV by which the operating point's output common mode differs
from the transient's, and at ss_cold they let the operating point settle in a
railed state. The summing-node holds are now 10 Mohm and follow only the
differential output, and the amplifier nodes get running values as nodesets.

8 Model, logic and flow
=======================

8.1 Boost-capacitor plate held too weakly for .noise
----------------------------------------------------

The noise runs of the model bench hold the floating plate T of each boost
capacitor for the operating point. Through 1 Gohm it came out 25 mV off its
transient value at tt, because the wells of the PMOS devices whose bulk is T
leak, and through 10 Mohm still 43.6 mV at ff_hot (4.4 nA). A 100 kohm hold
keeps it within 0.5 mV. Every hold is noiseless (noisy=0), so it adds nothing
to the sampled noise, and below 1.6 MHz, where it shunts the 1 pF boost
capacitor, the sampled noise has almost none of its band.

8.2 Noise analysis voided by the transient's save list
------------------------------------------------------

The settling transient of the noise runs saves only the held nodes. ngspice
keeps that list for the later analyses, and every noise run then stopped with
"no data saved for Noise analysis". The deck now sets ``save all`` before the
noise runs.

8.3 Summing nodes still moving after 300 ns
-------------------------------------------

A 300 ns settling transient left the summing nodes of the stage-2 amplify
copy drifting 2.3 mV in the last 100 ns, and the drift check gave no noise
figure. At 500 ns the drift is 0.15 mV (tt).

8.4 Phase edges in one time step in the logic testbench
-------------------------------------------------------

With the kit's Verilog models at zero delay, Q3P and Q3 fell in the same time
step and Q4 fell before LAT1 rose, so the bench could not judge the order of
edges that the cell chains set. The bench now runs the timing views with
typical Liberty delays written as SDF by OpenSTA (Q3P falls 0.48 ns after the
CK fall, Q3 at 1.11 ns).

8.5 Clock-tree synthesis against the protected divider
------------------------------------------------------

The stock flow's clock-tree builder stopped with ODB-0370 when it tried to put
a buffer in front of the divider flip-flop, which the flow must keep as
placed. CK has about a dozen sinks at 20 MHz, so the placed block is routed
without a clock tree and timed with a propagated clock.

8.6 Pin access of several flip-flop types
-----------------------------------------

Each further flip-flop type in the routed logic added about 20 s of pin
access to the flow. Every register is now mapped to the divider's type, which
halved global routing.

8.7 A Cf of the wrong size seen as a gain error
-----------------------------------------------

The first model test of a Cf 25% larger than Cs changed only the residue
gain, to 1.8, and the SNDR fell only to 60.7 dB, because a pure gain error of
stage 1 scales the whole result. The same Cf also sets the DAC step to
0.8 Vref, which the fit returns as well, and with both the SNDR is 28.2 dB.

8.8 Residues read after the next sample had opened
--------------------------------------------------

The model bench first read each residue 0.5 ns before its amplify phase
ended. At ff_hot the next stage's top plates were then already 16 to 20 mV
from RESP/RESN, because its bottom-plate phase Q1P falls before Q1, and the
load-follow check gave no figure. The residues are now read 1 ns before the
phase ends, where the plates follow within 0.01 mV.

9 Reset sequence and first conversion
=====================================

9.1 Amplify phase before the first sample
-----------------------------------------

The divider was reset into its Q2 state, and Q2 is the NOR of the divider, the
Q1 feedback and RST, so Q2 rose as soon as RESETB was released, about 10 ns
before the first CK rise. Stage 1 then amplified Cs and Cf plates that held no
sample, RESP reached 1.65 V, and at the first Q3 the floating Cf plate was
pushed to 2.07 V (2.079 V across xmcfpn at ss, 1.71 V, -40 C with res and cap
low, corners bench at the crossings). The reset is now released on a CK rise
through two flip-flops into the divider's Q1 state, Q1 is gated by RST, and in
reset the decoders hold the Cs plates at VCM and the new phase Q2F holds the Cf
plates on the output held at VCM. The worst own device at those crossings is
now 1.81 and 1.87 V.

9.2 Q2 closer to the Q4 fall
----------------------------

The divider with a set input and the Q1 gate with RST made Q2 rise 50 ps
sooner, and the Q4-fall to Q2-rise gap fell from 0.273 to 0.232 ns at ff_hot
(phases bench), which left nothing over the 0.2 ns rule at the fastest
crossing. Swapping the outputs of a reset flip-flop instead gave 0.223 ns. One
buffer more in the Q1 feedback chain gives 0.265 ns.

9.3 Reset-to-output delay not annotated in Icarus
-------------------------------------------------

With D and RESET_B of the first synchroniser flip-flop on one net, Icarus
reported that it could not match the RESET_B to Q path of the SDF, and the
logic bench stopped. D now takes the RESETB pin and RESET_B its buffer.

9.4 Untimed synchroniser input
------------------------------

The flow's timing report requires a timed path to every register data input,
and the first synchroniser flip-flop samples RESETB, which is asynchronous and
a false path. The report now passes over a data input whose only port is
RESETB, and still times the divider's set against CK (0.44 ns removal slack at
the fast corner).

9.5 First sample after reset late
---------------------------------

With the new reset the first conversion rebuilt 1.28 LSB off at tt (typ bench,
recorded from the first conversion), where every later one stayed within
0.4 LSB. Its stage-1 residue sat 7 mV below the pattern of the other 23
samples, in proportion to the input slope, so the sample was about 17 ps late.
The same run with 10 ps breakpoints around each sampling instant left the
same error, so it is not the time step. The bottom plates kick VCMI by about
40 mV at every Q1 start, and the 5.4 kohm divider settled it with 19 ns, so
VCMI stood 25 to 45 mV above its DC level at each sampling instant in run but
at its DC level for the first sample after reset; the bottom-plate switches,
whose gate falls at 5 V/ns, then opened about 10 ps later, and Q3P itself fell
5 ps later. The divider units are now four times shorter (1.6 kohm at VCMI,
125 uA from VCM), and the first conversion rebuilds within 0.32 LSB (typ) and
0.13 LSB (corners, every corner).

9.6 No conversion checked after the reset pulse
-----------------------------------------------

The power-up bench checks the conversions from the third after the release at
1400 ns. The synchroniser delays the first conversion to the CK rise at
1460 ns, which left the third one past the end of the record, and the row
would have had no value. The record now ends at 1820 ns.

9.7 Main job on a fresh clone
-----------------------------

`make typ` on a fresh clone stopped at once, because only `make test` drew the
sampler that every bench simulates extracted. Each target that runs a bench now
depends on the sampler's GDS as a file target, and a unit test runs `make -n`
of each such target on a tree with no build folder.
