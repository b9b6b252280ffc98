sampling: MDAC1 and sub-ADC1 path difference at 43.75 MHz full scale
* ------------------------------------------------------------------------------
* sampling.sp    MDAC1 and sub-ADC1 path difference, 43.75 MHz full scale
* ------------------------------------------------------------------------------

.include ../spice/stage1_switches.spice
.include ../spice/comparator.spice
.include ../spice/bias.spice

.param fin   = 43.75meg
.param swing = 0.8
.param delta = 0.01

* The eight sine samples (conversion 1 + j, 4.375 cycles apart) take five
* levels: 0, +lv1 (j = 1, 3), -swing (j = 2), -lv1 (j = 5, 7), +swing (j = 6).
.param lv1 = {swing*0.70710678}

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

* Conversion 0 warms up at 0 V. Conversions 1 to 8 sample the sine, whose
* rising zero crossing is at the nominal instant 124.8 ns. Conversions 9 to 13
* then hold the five sampled levels as DC, and 14 to 18 the same levels plus
* delta, so that every path is calibrated at the level it sampled.
vwindow  window 0  pwl(0 0 40n 0 60n 1 840n 1 860n 0)
vlevel   level  0  pwl(0 0 860n 0
+  861n 0             960n 0             961n {lv1}         1060n {lv1}
+ 1061n {-swing}     1160n {-swing}     1161n {-lv1}       1260n {-lv1}
+ 1261n {swing}      1360n {swing}      1361n {delta}      1460n {delta}
+ 1461n {lv1+delta}  1560n {lv1+delta}  1561n {delta-swing} 1660n {delta-swing}
+ 1661n {delta-lv1}  1760n {delta-lv1}  1761n {swing+delta})
bsrcp    srcp  0  v = 0.9 + 0.5*(v(level) + v(window)*{swing}*sin(2*pi*{fin}*(time - 124.8e-9)))
bsrcn    srcn  0  v = 0.9 - 0.5*(v(level) + v(window)*{swing}*sin(2*pi*{fin}*(time - 124.8e-9)))
rsrcp    srcp  inp  50
rsrcn    srcn  inn  50

* ------------------------------------------------------------------------------
* Phases, 100 ps edges, buffered by kit cells
* ------------------------------------------------------------------------------

* Q3 and Q3B come from the phase generator's own cells. An inv_4 behind a
* buf_4 rang Q3B up to 2.015 V at ss, 1.89 V, -40 C, which then stood across
* the bootstrap's discharge device.

* LAT1 stays low: the islands are read before a decision would start, and
* each latch regeneration cost a third of the run with no change in the
* figures (0.7367 against 0.7369 mV at tt).
vq3      q3s   0  pulse(0 {vdd} 0.95n  0.1n 0.1n 24.2n 100n)
vq3p     q3ps  0  pulse(0 {vdd} 0.95n  0.1n 0.1n 23.7n 100n)
vq4      q4s   0  pulse(0 {vdd} 25.95n 0.1n 0.1n 24.9n 100n)
vlat1    lat1s 0  0
vq2      q2s   0  pulse(0 {vdd} 50.95n 0.1n 0.1n 48.9n 100n)
vq1      q1    0  pulse(0 {vdd} 0.95n  0.1n 0.1n 48.9n 100n)

xaq3     vddd vddd q3s 0 0 vddd vddd q3int sky130_fd_sc_hd__and3_1
xbq3     q3int 0 0 vddd vddd q3   sky130_fd_sc_hd__buf_2
xiq3     q3int 0 0 vddd vddd q3b  sky130_fd_sc_hd__inv_2
xbq3pa   q3ps  0 0 vddd vddd q3p  sky130_fd_sc_hd__buf_4
xbq3pb   q3ps  0 0 vddd vddd q3p  sky130_fd_sc_hd__buf_4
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

.option reltol=1e-4 method=gear

.control
set num_threads=1
tran 0.2n 1900n

* ------------------------------------------------------------------------------
* Island readings
* ------------------------------------------------------------------------------

* Y1 where LAT1 would rise, X1 (through the Q2 switch) at the end of Q2
let dx  = v(opin) - v(opip)
let dyh = v(y1hp) - v(y1hn)
let dyl = v(y1lp) - v(y1ln)
let rx  = vector(19)*0
let ryh = vector(19)*0
let ryl = vector(19)*0
let k = 1
while k < 19
  let ty = k*100e-9 + 49.3e-9
  let tx = k*100e-9 + 99.5e-9
  unlet mx myh myl
  meas tran mx  find dx  at=$&tx
  meas tran myh find dyh at=$&ty
  meas tran myl find dyl at=$&ty
  let rx[k]  = mx
  let ryh[k] = myh
  let ryl[k] = myl
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Sampled values, calibrated at each level
* ------------------------------------------------------------------------------

* vP = level + (sine reading - DC reading) / local gain of path P, with the
* DC readings of each sample's level picked from conversions 9 to 18
let idx   = vector(8)
let theta = 2*pi*0.375*idx
let applied = 0.8
let delta   = 0.01
let level   = applied*sin(theta)
compose pick values 9 10 11 10 9 12 13 12

let vx  = vector(8)*0
let vyh = vector(8)*0
let vyl = vector(8)*0
let gyh = vector(8)*0
let j = 0
while j < 8
  let m = pick[j]
  let n = pick[j] + 5
  let gx     = (rx[n]  - rx[m])/delta
  let gyh[j] = (ryh[n] - ryh[m])/delta
  let gyl    = (ryl[n] - ryl[m])/delta
  let vx[j]  = level[j] + (rx[j+1]  - rx[m])/gx
  let vyh[j] = level[j] + (ryh[j+1] - ryh[m])/gyh[j]
  let vyl[j] = level[j] + (ryl[j+1] - ryl[m])/gyl
  let j = j + 1
end

let ax  = sqrt((mean(vx*cos(theta))*2)^2  + (mean(vx*sin(theta))*2)^2)
let ayh = sqrt((mean(vyh*cos(theta))*2)^2 + (mean(vyh*sin(theta))*2)^2)
let ayl = sqrt((mean(vyl*cos(theta))*2)^2 + (mean(vyl*sin(theta))*2)^2)
let gain_low = vecmin(abs(gyh))
echo "amplitude_applied_v = $&applied"
echo "amplitude_mdac_v = $&ax"
echo "amplitude_subadc_high_v = $&ayh"
echo "amplitude_subadc_low_v = $&ayl"
echo "subadc_gain_smallest = $&gain_low"

* Skew of each sub-ADC1 path behind MDAC1, fitted on the sine's slope
let slope = applied*2*pi*43.75e6*cos(theta)
let skew_h = mean((vx - vyh)*slope)/mean(slope*slope)*1e12
let skew_l = mean((vx - vyl)*slope)/mean(slope*slope)*1e12

let dh = vecmax(abs(vx - vyh))*1000
let dl = vecmax(abs(vx - vyl))*1000
let worst = dh
if dl > dh
  let worst = dl
end

* A path that does not follow the source gives no figure. Each test passes
* only on a true comparison, so a NaN from a dead read-out also fails.
let follows = 0
if abs(ax/applied - 1) < 0.01
  if abs(ayh/applied - 1) < 0.01
    if abs(ayl/applied - 1) < 0.01
      let follows = 1
    end
  end
end
if follows > 0
  echo "path_difference_high_mv = $&dh"
  echo "path_difference_low_mv = $&dl"
  echo "path_difference_mv = $&worst"
  echo "skew_high_ps = $&skew_h"
  echo "skew_low_ps = $&skew_l"
else
  echo "sampling: a path misses the source amplitude by more than 1%, no path difference"
end

set filetype=binary
write nodes.raw
.endc
.end
