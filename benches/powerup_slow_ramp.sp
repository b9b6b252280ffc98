powerup_slow_ramp: front end from a 100 us supply ramp with RESETB high
* ------------------------------------------------------------------------------
* powerup_slow_ramp.sp    Front end from a slow supply ramp, RESETB high
* ------------------------------------------------------------------------------

.include ../spice/stage1.spice
.include ../spice/frontend.spice
.include nextload.inc

.param tedge = 100p
.param ramp  = 100u
.param tail  = 1.5u

* In the control section the node ramp hides a vector of the same name, so
* the end of the ramp goes there as ramp_end.
.csparam ramp_end = {ramp}
.csparam tstop    = {ramp + tail}

* ------------------------------------------------------------------------------
* Supplies, references, clock and reset, all on the ramp
* ------------------------------------------------------------------------------

vramp  ramp   0 pwl(0 0 {ramp} 1)
vdda   vdda   0 pwl(0 0 {ramp} {vdd})
vddd   vddd   0 pwl(0 0 {ramp} {vdd})
brefp  refp_s 0 v = 1.3 * v(ramp)
brefn  refn_s 0 v = 0.5 * v(ramp)
bcm    vcm_s  0 v = 0.9 * v(ramp)
rrefp  refp_s vrefp  50
rrefn  refn_s vrefn  50
rcm    vcm_s  vcm    50

vckraw ckraw  0 pulse(0 1 10n {tedge} {tedge} {25n - tedge} 50n)
bck    ck_s   0 v = v(ckraw) * v(vddd)
rck    ck_s   ck     50

brst   rst_s  0 v = v(vddd)
rrst   rst_s  resetb 50

* ------------------------------------------------------------------------------
* Input staircase
* ------------------------------------------------------------------------------

* The 18 levels of the power-up bench, repeated every 1800 ns from 47 ns
vlevel level 0 pwl(0 0.55
+ 45n 0.55 47n -0.25  145n -0.25 147n 0.05  245n 0.05 247n -0.65
+ 345n -0.65 347n 0.35  445n 0.35 447n -0.05  545n -0.05 547n 0.7
+ 645n 0.7 647n -0.45  745n -0.45 747n 0.15  845n 0.15 847n -0.75
+ 945n -0.75 947n 0.25  1045n 0.25 1047n -0.15  1145n -0.15 1147n 0.6
+ 1245n 0.6 1247n -0.35  1345n -0.35 1347n 0.45  1445n 0.45 1447n -0.55
+ 1545n -0.55 1547n 0.1  1645n 0.1 1647n -0.7  1745n -0.7 1747n 0.3
+ 1845n 0.3 1847n -0.25) r=47n
binp   inp_s  0 v = v(ramp) * (0.9 + 0.5 * v(level))
binn   inn_s  0 v = v(ramp) * (0.9 - 0.5 * v(level))
rinp   inp_s  inp    50
rinn   inn_s  inn    50

* ------------------------------------------------------------------------------
* Front end and next-stage load
* ------------------------------------------------------------------------------

* No nodeset: the bias starts from its dead state
xdut inp inn vrefp vrefn vcm ck resetb d1_1 d1_0 d2_1 d2_0 resp resn q1 q1p vdda vddd 0 frontend
xload resp resn q1 q1p vcm vdda 0 nextload

.option reltol=1e-3 method=gear klu
.tran 0.5n {ramp + tail}

.control
set num_threads=1
save d1_1 d1_0 d2_1 d2_0 resp resn q1 level ramp vddd xdut.xbias.vbn xdut.xopamp.bias_p
run

* ------------------------------------------------------------------------------
* Bias start
* ------------------------------------------------------------------------------

* Both bias lines are compared with their values at full supply, 10 ns before
* the end. The core (VBN) has started once it first comes within 2% of its
* final value, and the bias runs once VBN and the opamp's PMOS bias line both
* stay within 2%. The PMOS line hangs from VDDA, so on a slow ramp it runs
* only near the end of the ramp.
let tref = tstop - 10e-9
meas tran vbn_end find v(xdut.xbias.vbn) at=$&tref
meas tran vbp_end find v(xdut.xopamp.bias_p) at=$&tref
let vbn_out = abs(v(xdut.xbias.vbn) - vbn_end) gt 0.02*vbn_end
let vbp_out = abs(v(xdut.xopamp.bias_p) - vbp_end) gt 0.02*vbp_end
let bias_start = vecmin(time + vbn_out*tstop)
let bias_run   = vecmax(time * ((vbn_out + vbp_out) gt 0) * (time lt tref))

* Conversions are counted once the bias runs at full supply
let window = bias_run
if ramp_end > bias_run
  let window = ramp_end
end

* ------------------------------------------------------------------------------
* Conversions and their errors
* ------------------------------------------------------------------------------

* A conversion starts at a CK rise with Q1 high. It samples 25 ns later, its
* D1 is read at 95 ns, its D2 at 145 ns and the stage-2 residue at 149.8 ns.
* Logic levels are read against half the supply at the time. On the ramp the
* references and the input scale with the supply, so the rebuilt value is
* taken in units of the scaled reference: the residue is divided by the ramp
* fraction at the sampling instant. A conversion is wrong when it misses the
* level by more than 4 LSB, or when a code reads 10. The first two
* conversions of the window may be wrong; every later one is checked.
let lsb   = 1.6/1024
let limit = 4*lsb
let edges = floor((tstop - 10e-9)/50e-9) + 1
let after_window = 0
let checked      = 0
let wrong        = 0
let right_from   = 0
let j = 0
while j < edges
  let tck = 10e-9 + j*50e-9
  let tq1 = tck + 20e-9
  let tr  = tck + 149.8e-9
  unlet mq1 mhq1
  meas tran mq1  find v(q1)   at=$&tq1
  meas tran mhq1 find v(vddd) at=$&tq1
  if mq1 > mhq1/2
    if tr < tstop - 1e-9
      let ts  = tck + 25e-9
      let td1 = tck + 95e-9
      let td2 = tck + 145e-9
      unlet mx mscale mh1 mh2 m1h m1l m2h m2l mrp mrn
      meas tran mx     find v(level) at=$&ts
      meas tran mscale find v(ramp)  at=$&ts
      meas tran mh1    find v(vddd)  at=$&td1
      meas tran mh2    find v(vddd)  at=$&td2
      meas tran m1h    find v(d1_1)  at=$&td1
      meas tran m1l    find v(d1_0)  at=$&td1
      meas tran m2h    find v(d2_1)  at=$&td2
      meas tran m2l    find v(d2_0)  at=$&td2
      meas tran mrp    find v(resp)  at=$&tr
      meas tran mrn    find v(resn)  at=$&tr
      let c1h = m1h gt mh1/2
      let c1l = m1l gt mh1/2
      let c2h = m2h gt mh2/2
      let c2l = m2l gt mh2/2
      let residue = (mrp - mrn)/mscale
      if residue > 0.8
        let residue = 0.8
      end
      if residue < -0.8
        let residue = -0.8
      end
      let rebuilt = (c1h + c1l - 1)*0.4 + (c2h + c2l - 1)*0.2 + residue/4
      let error = rebuilt - mx
      let bad = abs(error) gt limit
      if c1h > c1l
        let bad = 1
      end
      if c2h > c2l
        let bad = 1
      end
      let error_lsb = error/lsb
      let tns = tck*1e9
      let supply = mh1
      echo "powerup_slow_ramp: conversion at $&tns ns, supply $&supply V, level $&mx, rebuilt $&rebuilt, error $&error_lsb LSB, wrong $&bad"

      if bad > 0
        let right_from = tck + 100e-9
      end
      if tck > window
        let after_window = after_window + 1
        if after_window > 2
          let checked = checked + 1
          let wrong = wrong + bad
        end
      end
    end
  end
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Start-up figures
* ------------------------------------------------------------------------------

* Codes are right from the start of the conversion after the last wrong one,
* given in time and supply and counted from the start of the window (0 when
* right before). No figure comes from a bias that never started or from a
* window with no conversion checked in it.
meas tran right_supply find v(vddd) at=$&right_from
let bias_start_us   = bias_start*1e6
let bias_running_us = bias_run*1e6
let right_us        = right_from*1e6
let right_after_ns  = (right_from - window)*1e9
if right_from < window
  let right_after_ns = 0
end
if vbn_end > 0.3
  echo "bias_start_us = $&bias_start_us"
  echo "bias_running_us = $&bias_running_us"
  if checked > 0
    echo "codes_right_us = $&right_us"
    echo "codes_right_supply_v = $&right_supply"
    echo "codes_right_after_bias_ns = $&right_after_ns"
    echo "checked_after_bias = $&checked"
    echo "wrong_after_bias = $&wrong"
  end
end
.endc
.end
