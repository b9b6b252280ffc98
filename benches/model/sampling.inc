* ------------------------------------------------------------------------------
* sampling.inc    Sampled values of both stage-1 paths, for the model fit
* ------------------------------------------------------------------------------

.param fin   = 43.75meg
.param swing = 0.8

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdda     vdda  0  {vdd}
vddd     vddd  0  {vdd}
vcm      vcm   0  0.9
vrefp    vrefp 0  1.3
vrefn    vrefn 0  0.5

xbias    vcm vcmi ib_opamp ib_c1h ib_c1l ib_c2h ib_c2l vdda 0 bias
xdopamp  ib_opamp ib_opamp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9  ad=2.9  ps=20.58 pd=20.58
xdc2h    ib_c2h   ib_c2h   0 0 sky130_fd_pr__nfet_01v8 w=2  l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
xdc2l    ib_c2l   ib_c2l   0 0 sky130_fd_pr__nfet_01v8 w=2  l=1 as=0.58 ad=0.58 ps=4.58  pd=4.58
.nodeset v(xbias.vbn)=0.75

* ------------------------------------------------------------------------------
* Input through 50 ohm per side
* ------------------------------------------------------------------------------

* Conversion 0 warms up at 0 V, conversions 1 to 8 sample the sine (rising
* zero crossing at the nominal instant 124.8 ns), and conversions 9 to 13 hold
* the DC levels that calibrate each read-out.
*
* The sine stops 5 ns after each CK fall and starts again 0.5 ns into the next
* conversion: hold (in ns) is its time argument. A sine that kept moving
* coupled into the held plates through the open input switches and moved the
* X1 read-out with the read instant (tau2 from 2.7 to 7.4 ps/V^2 at ss_cold),
* which the DC levels cannot calibrate.
vhold    hold   0  pwl(0 0               0.5n 0.5          29.8n 29.8        100.499n 29.8     100.5n 100.5      129.8n 129.8
+                      200.499n 129.8    200.5n 200.5      229.8n 229.8      300.499n 229.8    300.5n 300.5      329.8n 329.8
+                      400.499n 329.8    400.5n 400.5      429.8n 429.8      500.499n 429.8    500.5n 500.5      529.8n 529.8
+                      600.499n 529.8    600.5n 600.5      629.8n 629.8      700.499n 629.8    700.5n 700.5      729.8n 729.8
+                      800.499n 729.8    800.5n 800.5      829.8n 829.8      900.499n 829.8    900.5n 900.5      929.8n 929.8
+                      1000.499n 929.8   1000.5n 1000.5    1029.8n 1029.8    1100.499n 1029.8  1100.5n 1100.5    1129.8n 1129.8
+                      1200.499n 1129.8  1200.5n 1200.5    1229.8n 1229.8    1300.499n 1229.8  1300.5n 1300.5    1329.8n 1329.8
+                      1500n 1329.8)
vwindow  window 0  pwl(0 0 40n 0 60n 1 840n 1 860n 0)
vlevel   level  0  pwl(0 0 860n 0 870n -0.8 960n -0.8 970n -0.4 1060n -0.4 1070n 0
+                      1160n 0 1170n 0.4 1260n 0.4 1270n 0.8)
bsrcp    srcp  0  v = 0.9 + 0.5*(v(window)*{swing}*sin(2*pi*{fin}*(v(hold)*1e-9 - 124.8e-9)) + v(level))
bsrcn    srcn  0  v = 0.9 - 0.5*(v(window)*{swing}*sin(2*pi*{fin}*(v(hold)*1e-9 - 124.8e-9)) + v(level))
rsrcp    srcp  inp  50
rsrcn    srcn  inn  50

* ------------------------------------------------------------------------------
* Phases, 100 ps edges, buffered by kit cells
* ------------------------------------------------------------------------------

* Q3P and Q3 come from copies of the phase generator's own gates, driven by
* CK through 50 ohm, so that each sample is taken on the front end's own Q3P
* edge. Two buf_4 from a bench pulse put the sampling instant 1 to 2 ps late
* against the whole front end (tt, ss_cold). The Q1 half (q1_raw) is a bench
* source and the reset input of the Q3P gate is held low. An inv_4 behind a
* buf_4 rang Q3B up to 2.015 V at ss, 1.89 V, -40 C, so Q3B comes from the
* generator's inv_2.

* Q4 rises 3 ns after the CK fall, after Q3, as in the generator.

* LAT1 stays low: the islands are read before a decision would start, and
* each latch regeneration cost a third of the run with no change in the
* figures (0.7367 against 0.7369 mV at tt).
vck      cks   0  pulse(0 {vdd} 0      0.1n 0.1n 24.65n 50n)
vq1raw   q1raw 0  pulse(0 {vdd} 0.95n  0.1n 0.1n 48.9n  100n)
vq4      q4s   0  pulse(0 {vdd} 27.95n 0.1n 0.1n 22.9n  100n)
vlat1    lat1s 0  0
vq2      q2s   0  pulse(0 {vdd} 50.95n 0.1n 0.1n 48.9n 100n)
vq1      q1    0  pulse(0 {vdd} 0.95n  0.1n 0.1n 48.9n 100n)
rck      cks   ck 50

xck0     ck     0 0 vddd vddd ckd0   sky130_fd_sc_hd__clkdlybuf4s50_1
xck1     ckd0   0 0 vddd vddd ckd1   sky130_fd_sc_hd__clkdlybuf4s50_1
xck2     ckd1   0 0 vddd vddd ckd2   sky130_fd_sc_hd__clkdlybuf4s50_1
xck3     ckd2   0 0 vddd vddd ckd3   sky130_fd_sc_hd__clkdlybuf4s50_1
xck4     ckd3   0 0 vddd vddd cklate sky130_fd_sc_hd__clkdlybuf4s50_1
xq3praw  q1raw  ck   cklate 0 0 vddd vddd q3praw sky130_fd_sc_hd__and3_1
xq3pint  q3praw 0    0 0 vddd vddd q3pint sky130_fd_sc_hd__or2_1
xbq3p    q3pint 0 0 vddd vddd q3p    sky130_fd_sc_hd__buf_8
xq3int   q1raw  ckd1 cklate 0 0 vddd vddd q3int  sky130_fd_sc_hd__and3_1
xbq3     q3int 0 0 vddd vddd q3   sky130_fd_sc_hd__buf_2
xiq3     q3int 0 0 vddd vddd q3b  sky130_fd_sc_hd__inv_2
xbq4     q4s   0 0 vddd vddd q4   sky130_fd_sc_hd__buf_4
xiq4     q4    0 0 vddd vddd q4b  sky130_fd_sc_hd__inv_4
xblat1   lat1s 0 0 vddd vddd lat1 sky130_fd_sc_hd__buf_4
xbq2     q2s   0 0 vddd vddd q2   sky130_fd_sc_hd__buf_4
xiq2     q2    0 0 vddd vddd q2b  sky130_fd_sc_hd__inv_4
xbe1z    q2s   0 0 vddd vddd e1z  sky130_fd_sc_hd__buf_4
xie1z    e1z   0 0 vddd vddd e1zb sky130_fd_sc_hd__inv_4

* DAC held at D1 = 0
ve1p     e1p   0  0
ve1m     e1m   0  0
ve1pb    e1pb  0  {vdd}
ve1mb    e1mb  0  {vdd}

* ------------------------------------------------------------------------------
* Sampler, switch leaf and sub-ADC1 comparators
* ------------------------------------------------------------------------------

xdut     inp inn csp cfp csn cfn ahp alp ahn aln bhp blp bhn bln
+        x1p x1n y1hp y1hn y1lp y1ln vcmi q3 q3b q3p vdda 0  sampler
xswitch  csp cfp csn cfn ahp alp ahn aln bhp blp bhn bln x1p x1n
+        outp outn opip opin vcm vrefp vrefn q2 q2b q2 q2b q4 q4b
+        e1p e1pb e1z e1zb e1m e1mb vdda 0  stage1_switches

* Preamp inputs crossed as in the front end
xc1h     y1hn y1hp lat1 d1h d1hb ib_c1h vdda 0 comparator
xc1l     y1ln y1lp lat1 d1l d1lb ib_c1l vdda 0 comparator
xl1h     d1h   0 0 vddd vddd nc1 sky130_fd_sc_hd__inv_1
xl1hb    d1hb  0 0 vddd vddd nc2 sky130_fd_sc_hd__inv_1
xl1l     d1l   0 0 vddd vddd nc3 sky130_fd_sc_hd__inv_1
xl1lb    d1lb  0 0 vddd vddd nc4 sky130_fd_sc_hd__inv_1

* Opamp outputs held at VCM
voutp    outp  0  0.9
voutn    outn  0  0.9

* X1 read-out: 50 fF a side on the opamp inputs, returned to VCMI in Q1
xcrop    opip  0  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcron    opin  0  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xmrstp   opip  q1 vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmrstn   opin  q1 vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* The deck that includes this sets reltol and the refinement source.
.option method=gear

.control
set num_threads=1
save q3p opip opin y1hp y1hn y1lp y1ln
tran 0.2n 1400n
wrdata q3p.txt v(q3p)

* Y1 where LAT1 would rise, X1 (through the Q2 switch) at the end of Q2
let dx  = v(opin) - v(opip)
let dyh = v(y1hp) - v(y1hn)
let dyl = v(y1lp) - v(y1ln)
let k = 1
while k < 14
  let ty = k*100e-9 + 49.3e-9
  let tx = k*100e-9 + 99.5e-9
  unlet mx myh myl
  meas tran mx  find dx  at=$&tx
  meas tran myh find dyh at=$&ty
  meas tran myl find dyl at=$&ty
  echo "reading $&k $&mx $&myh $&myl" >> readings.txt
  let k = k + 1
end
.endc
