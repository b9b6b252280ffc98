sampling: MDAC1 and sub-ADC1 path difference at 43.75 MHz full scale
* ------------------------------------------------------------------------------
* sampling.sp    MDAC1 and sub-ADC1 path difference, 43.75 MHz full scale
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda     vdda  0  {vdd}
vddd     vddd  0  {vdd}
vcm      vcm   0  0.9
vcmi     vcmi  0  0.6
vrefp    vrefp 0  1.3
vrefn    vrefn 0  0.5

* ------------------------------------------------------------------------------
* Input through 50 ohm per side
* ------------------------------------------------------------------------------

* Conversions 0 and 1 sample +0.6 V and -0.6 V DC for the island calibration,
* conversions 2 to 9 sample the sine, whose rising zero crossing is at the
* nominal instant 224.8 ns. 35 cycles in 800 ns, so 8 distinct phases.
vstep    step  0  pwl(0 0.6 60n 0.6 70n -0.6 140n -0.6 160n 0)
vwindow  window 0 pwl(0 0 140n 0 160n 1)
bsrcp    srcp  0  v = 0.9 + 0.5*(v(step) + v(window)*0.8*sin(2*pi*43.75e6*(time - 224.8e-9)))
bsrcn    srcn  0  v = 0.9 - 0.5*(v(step) + v(window)*0.8*sin(2*pi*43.75e6*(time - 224.8e-9)))
rsrcp    srcp  inp  50
rsrcn    srcn  inn  50

* ------------------------------------------------------------------------------
* Phases, 100 ps edges, buffered by kit cells
* ------------------------------------------------------------------------------

vq3      q3s   0  pulse(0 {vdd} 0.95n  0.1n 0.1n 24.2n 100n)
vq3p     q3ps  0  pulse(0 {vdd} 0.95n  0.1n 0.1n 23.7n 100n)
vq4      q4s   0  pulse(0 {vdd} 25.95n 0.1n 0.1n 24.9n 100n)
vq2      q2s   0  pulse(0 {vdd} 50.95n 0.1n 0.1n 48.9n 100n)
vq1      q1    0  pulse(0 {vdd} 0.95n  0.1n 0.1n 48.9n 100n)

xbq3     q3s  0 0 vddd vddd q3   sky130_fd_sc_hd__buf_4
xiq3     q3   0 0 vddd vddd q3b  sky130_fd_sc_hd__inv_4
xbq3pa   q3ps 0 0 vddd vddd q3p  sky130_fd_sc_hd__buf_4
xbq3pb   q3ps 0 0 vddd vddd q3p  sky130_fd_sc_hd__buf_4
xbq4     q4s  0 0 vddd vddd q4   sky130_fd_sc_hd__buf_4
xiq4     q4   0 0 vddd vddd q4b  sky130_fd_sc_hd__inv_4
xbq2     q2s  0 0 vddd vddd q2   sky130_fd_sc_hd__buf_4
xiq2     q2   0 0 vddd vddd q2b  sky130_fd_sc_hd__inv_4
xbe1z    q2s  0 0 vddd vddd e1z  sky130_fd_sc_hd__buf_4
xie1z    e1z  0 0 vddd vddd e1zb sky130_fd_sc_hd__inv_4

* DAC held at D1 = 0
ve1p     e1p   0  0
ve1m     e1m   0  0
ve1pb    e1pb  0  {vdd}
ve1mb    e1mb  0  {vdd}

* ------------------------------------------------------------------------------
* Sampler and its loads
* ------------------------------------------------------------------------------

xdut     inp inn outp outn opip opin vcm vcmi vrefp vrefn y1hp y1hn y1lp y1ln
+        q2 q2b q3 q3b q3p q4 q4b e1p e1pb e1z e1zb e1m e1mb vdda 0  sampler

* Opamp outputs held at VCM
voutp    outp  0  0.9
voutn    outn  0  0.9

* Opamp inputs, 50 fF each, returned to VCMI in Q1 as the shared opamp does
copip    opip  0  50f
copin    opin  0  50f
xmrstp   opip  q1 vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmrstn   opin  q1 vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Preamp gates
cyhp     y1hp  0  30f
cyhn     y1hn  0  30f
cylp     y1lp  0  30f
cyln     y1ln  0  30f

.option reltol=1e-4 method=gear

.control
set num_threads=1
save opin opip y1hp y1hn y1lp y1ln inp inn q3p
+ xdut.gp xdut.xbootp.t xdut.xbootp.b xdut.xbootp.p xdut.xbootp.d xdut.xbootp.qd
+ xdut.gn xdut.xbootn.t xdut.xbootn.b xdut.xbootn.p xdut.xbootn.d xdut.xbootn.qd q3 q3b vdda
tran 0.2n 1000n

* ------------------------------------------------------------------------------
* Island readings
* ------------------------------------------------------------------------------

* Y1 at the end of Q4, X1 (through the Q2 switch) at the end of Q2
let dx  = v(opin) - v(opip)
let dyh = v(y1hp) - v(y1hn)
let dyl = v(y1lp) - v(y1ln)
let rx  = vector(10)*0
let ryh = vector(10)*0
let ryl = vector(10)*0
let k = 0
while k < 10
  let ty = k*100e-9 + 50.5e-9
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
* Calibration, fit and difference
* ------------------------------------------------------------------------------

let idx   = vector(8)
let theta = 2*pi*4.375*idx
let applied = 0.8

let gx  = (rx[0] - rx[1])/1.2
let gyh = (ryh[0] - ryh[1])/1.2
let gyl = (ryl[0] - ryl[1])/1.2
let vx  = (rx[2,9]  - (rx[0] + rx[1])/2)/gx
let vyh = (ryh[2,9] - (ryh[0] + ryh[1])/2)/gyh
let vyl = (ryl[2,9] - (ryl[0] + ryl[1])/2)/gyl

let ax  = sqrt((mean(vx*cos(theta))*2)^2  + (mean(vx*sin(theta))*2)^2)
let ayh = sqrt((mean(vyh*cos(theta))*2)^2 + (mean(vyh*sin(theta))*2)^2)
let ayl = sqrt((mean(vyl*cos(theta))*2)^2 + (mean(vyl*sin(theta))*2)^2)
echo "calibration_gain_mdac = $&gx"
echo "calibration_gain_subadc_high = $&gyh"
echo "calibration_gain_subadc_low = $&gyl"
echo "amplitude_applied_v = $&applied"
echo "amplitude_mdac_v = $&ax"
echo "amplitude_subadc_high_v = $&ayh"
echo "amplitude_subadc_low_v = $&ayl"

let dh = vecmax(abs(vx - vyh))*1000
let dl = vecmax(abs(vx - vyl))*1000
let worst = dh
if dl > dh
  let worst = dl
end

* A path that does not follow the source gives no figure. Each test passes
* only on a true comparison, so a NaN from a dead calibration also fails.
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
else
  echo "sampling: a path misses the source amplitude by more than 1%, no path difference"
end

* ------------------------------------------------------------------------------
* Bootstrap device voltages
* ------------------------------------------------------------------------------

* Largest |Vgs|, |Vgd| or |Vds| of any bootstrap device over the whole record
let vworst = 0
set vpair = "none"
let vm = vecmax(abs(v(xdut.xbootp.qd) - v(q3)))
if vm > vworst
  let vworst = vm
  set vpair = "p:qd-q3"
end
let vm = vecmax(abs(v(q3) - v(vdda)))
if vm > vworst
  let vworst = vm
  set vpair = "p:q3-vdda"
end
let vm = vecmax(abs(v(xdut.xbootp.qd) - v(vdda)))
if vm > vworst
  let vworst = vm
  set vpair = "p:qd-vdda"
end
let vm = vecmax(abs(v(xdut.xbootp.qd) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "p:qd-0"
end
let vm = vecmax(abs(v(q3) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "p:q3-0"
end
let vm = vecmax(abs(v(xdut.xbootp.b) - v(xdut.xbootp.qd)))
if vm > vworst
  let vworst = vm
  set vpair = "p:b-qd"
end
let vm = vecmax(abs(v(xdut.xbootp.b) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "p:b-0"
end
let vm = vecmax(abs(v(vdda) - v(xdut.gp)))
if vm > vworst
  let vworst = vm
  set vpair = "p:vdda-g"
end
let vm = vecmax(abs(v(xdut.gp) - v(xdut.xbootp.t)))
if vm > vworst
  let vworst = vm
  set vpair = "p:g-t"
end
let vm = vecmax(abs(v(vdda) - v(xdut.xbootp.t)))
if vm > vworst
  let vworst = vm
  set vpair = "p:vdda-t"
end
let vm = vecmax(abs(v(xdut.gp) - v(xdut.xbootp.p)))
if vm > vworst
  let vworst = vm
  set vpair = "p:g-p"
end
let vm = vecmax(abs(v(xdut.xbootp.p) - v(xdut.xbootp.t)))
if vm > vworst
  let vworst = vm
  set vpair = "p:p-t"
end
let vm = vecmax(abs(v(xdut.xbootp.p) - v(q3)))
if vm > vworst
  let vworst = vm
  set vpair = "p:p-q3"
end
let vm = vecmax(abs(v(xdut.xbootp.p) - v(vdda)))
if vm > vworst
  let vworst = vm
  set vpair = "p:p-vdda"
end
let vm = vecmax(abs(v(q3) - v(xdut.xbootp.b)))
if vm > vworst
  let vworst = vm
  set vpair = "p:q3-b"
end
let vm = vecmax(abs(v(xdut.xbootp.p) - v(xdut.xbootp.b)))
if vm > vworst
  let vworst = vm
  set vpair = "p:p-b"
end
let vm = vecmax(abs(v(xdut.xbootp.b) - v(xdut.gp)))
if vm > vworst
  let vworst = vm
  set vpair = "p:b-g"
end
let vm = vecmax(abs(v(xdut.gp) - v(inp)))
if vm > vworst
  let vworst = vm
  set vpair = "p:g-in"
end
let vm = vecmax(abs(v(xdut.xbootp.b) - v(inp)))
if vm > vworst
  let vworst = vm
  set vpair = "p:b-in"
end
let vm = vecmax(abs(v(xdut.xbootp.qd) - v(inp)))
if vm > vworst
  let vworst = vm
  set vpair = "p:qd-in"
end
let vm = vecmax(abs(v(q3) - v(inp)))
if vm > vworst
  let vworst = vm
  set vpair = "p:q3-in"
end
let vm = vecmax(abs(v(vdda) - v(xdut.xbootp.d)))
if vm > vworst
  let vworst = vm
  set vpair = "p:vdda-d"
end
let vm = vecmax(abs(v(xdut.gp) - v(xdut.xbootp.d)))
if vm > vworst
  let vworst = vm
  set vpair = "p:g-d"
end
let vm = vecmax(abs(v(xdut.xbootp.d) - v(q3b)))
if vm > vworst
  let vworst = vm
  set vpair = "p:d-q3b"
end
let vm = vecmax(abs(v(q3b) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "p:q3b-0"
end
let vm = vecmax(abs(v(xdut.xbootp.d) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "p:d-0"
end
let vm = vecmax(abs(v(xdut.xbootn.qd) - v(q3)))
if vm > vworst
  let vworst = vm
  set vpair = "n:qd-q3"
end
let vm = vecmax(abs(v(q3) - v(vdda)))
if vm > vworst
  let vworst = vm
  set vpair = "n:q3-vdda"
end
let vm = vecmax(abs(v(xdut.xbootn.qd) - v(vdda)))
if vm > vworst
  let vworst = vm
  set vpair = "n:qd-vdda"
end
let vm = vecmax(abs(v(xdut.xbootn.qd) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "n:qd-0"
end
let vm = vecmax(abs(v(q3) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "n:q3-0"
end
let vm = vecmax(abs(v(xdut.xbootn.b) - v(xdut.xbootn.qd)))
if vm > vworst
  let vworst = vm
  set vpair = "n:b-qd"
end
let vm = vecmax(abs(v(xdut.xbootn.b) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "n:b-0"
end
let vm = vecmax(abs(v(vdda) - v(xdut.gn)))
if vm > vworst
  let vworst = vm
  set vpair = "n:vdda-g"
end
let vm = vecmax(abs(v(xdut.gn) - v(xdut.xbootn.t)))
if vm > vworst
  let vworst = vm
  set vpair = "n:g-t"
end
let vm = vecmax(abs(v(vdda) - v(xdut.xbootn.t)))
if vm > vworst
  let vworst = vm
  set vpair = "n:vdda-t"
end
let vm = vecmax(abs(v(xdut.gn) - v(xdut.xbootn.p)))
if vm > vworst
  let vworst = vm
  set vpair = "n:g-p"
end
let vm = vecmax(abs(v(xdut.xbootn.p) - v(xdut.xbootn.t)))
if vm > vworst
  let vworst = vm
  set vpair = "n:p-t"
end
let vm = vecmax(abs(v(xdut.xbootn.p) - v(q3)))
if vm > vworst
  let vworst = vm
  set vpair = "n:p-q3"
end
let vm = vecmax(abs(v(xdut.xbootn.p) - v(vdda)))
if vm > vworst
  let vworst = vm
  set vpair = "n:p-vdda"
end
let vm = vecmax(abs(v(q3) - v(xdut.xbootn.b)))
if vm > vworst
  let vworst = vm
  set vpair = "n:q3-b"
end
let vm = vecmax(abs(v(xdut.xbootn.p) - v(xdut.xbootn.b)))
if vm > vworst
  let vworst = vm
  set vpair = "n:p-b"
end
let vm = vecmax(abs(v(xdut.xbootn.b) - v(xdut.gn)))
if vm > vworst
  let vworst = vm
  set vpair = "n:b-g"
end
let vm = vecmax(abs(v(xdut.gn) - v(inn)))
if vm > vworst
  let vworst = vm
  set vpair = "n:g-in"
end
let vm = vecmax(abs(v(xdut.xbootn.b) - v(inn)))
if vm > vworst
  let vworst = vm
  set vpair = "n:b-in"
end
let vm = vecmax(abs(v(xdut.xbootn.qd) - v(inn)))
if vm > vworst
  let vworst = vm
  set vpair = "n:qd-in"
end
let vm = vecmax(abs(v(q3) - v(inn)))
if vm > vworst
  let vworst = vm
  set vpair = "n:q3-in"
end
let vm = vecmax(abs(v(vdda) - v(xdut.xbootn.d)))
if vm > vworst
  let vworst = vm
  set vpair = "n:vdda-d"
end
let vm = vecmax(abs(v(xdut.gn) - v(xdut.xbootn.d)))
if vm > vworst
  let vworst = vm
  set vpair = "n:g-d"
end
let vm = vecmax(abs(v(xdut.xbootn.d) - v(q3b)))
if vm > vworst
  let vworst = vm
  set vpair = "n:d-q3b"
end
let vm = vecmax(abs(v(q3b) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "n:q3b-0"
end
let vm = vecmax(abs(v(xdut.xbootn.d) - 0))
if vm > vworst
  let vworst = vm
  set vpair = "n:d-0"
end
echo "bootstrap_worst_v = $&vworst"
echo "sampling: worst bootstrap device voltage across $vpair"

.endc
.end
