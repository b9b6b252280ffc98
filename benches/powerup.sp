powerup: front end from a 100 ns supply ramp with RESETB high, then a reset pulse
* ------------------------------------------------------------------------------
* powerup.sp    Front end from a supply ramp, RESETB tied high
* ------------------------------------------------------------------------------

.include ../spice/stage1.spice
.include ../spice/frontend.spice
.include nextload.inc

.param tedge = 100p
.param ramp  = 100n

* ------------------------------------------------------------------------------
* Supplies, references, clock and reset, all on the ramp
* ------------------------------------------------------------------------------

* Every source outside the front end comes up with the supply, as the user's
* references, clock driver and reset line would.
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

* RESETB follows VDDD from the start, and is pulsed low from 1300 to 1400 ns
vrstraw rstraw 0 pwl(0 1 1300n 1 {1300n + tedge} 0 1400n 0 {1400n + tedge} 1)
brst   rst_s  0 v = v(rstraw) * v(vddd)
rrst   rst_s  resetb 50

* ------------------------------------------------------------------------------
* Input staircase
* ------------------------------------------------------------------------------

* One differential level each 100 ns, changed at 45 ns + k * 100 ns, so it is
* flat over the track of a conversion in either alignment of the divider.
vlevel level 0 pwl(0 0.55
+ 45n 0.55 47n -0.25  145n -0.25 147n 0.05  245n 0.05 247n -0.65
+ 345n -0.65 347n 0.35  445n 0.35 447n -0.05  545n -0.05 547n 0.7
+ 645n 0.7 647n -0.45  745n -0.45 747n 0.15  845n 0.15 847n -0.75
+ 945n -0.75 947n 0.25  1045n 0.25 1047n -0.15  1145n -0.15 1147n 0.6
+ 1245n 0.6 1247n -0.35  1345n -0.35 1347n 0.45  1445n 0.45 1447n -0.55
+ 1545n -0.55 1547n 0.1  1645n 0.1 1647n -0.7  1745n -0.7 1747n 0.3)
binp   inp_s  0 v = v(ramp) * (0.9 + 0.5 * v(level))
binn   inn_s  0 v = v(ramp) * (0.9 - 0.5 * v(level))
rinp   inp_s  inp    50
rinn   inn_s  inn    50

* ------------------------------------------------------------------------------
* Front end and next-stage load
* ------------------------------------------------------------------------------

* No nodeset: the bias starts from its dead state, as on a real supply ramp
xdut inp inn vrefp vrefn vcm ck resetb d1_1 d1_0 d2_1 d2_0 resp resn q1 q1p vdda vddd 0 frontend
xload resp resn q1 q1p vcm vdda 0 nextload

.option reltol=1e-3 method=gear klu
.tran 0.5n 1820n

.control
set num_threads=1
save d1_1 d1_0 d2_1 d2_0 resp resn q1 level vdda xdut.xbias.vbn xdut.xopamp.bias_p
run

* ------------------------------------------------------------------------------
* Bias start
* ------------------------------------------------------------------------------

* The bias runs once the core (VBN) and the opamp's PMOS bias line both stay
* within 2% of their values before the reset pulse.
meas tran vbn_end find v(xdut.xbias.vbn) at=1290n
meas tran vbp_end find v(xdut.xopamp.bias_p) at=1290n
let vbn_out = abs(v(xdut.xbias.vbn) - vbn_end) gt 0.02*vbn_end
let vbp_out = abs(v(xdut.xopamp.bias_p) - vbp_end) gt 0.02*vbp_end
let bias_run = vecmax(time * ((vbn_out + vbp_out) gt 0) * (time lt 1290e-9))

* ------------------------------------------------------------------------------
* Conversions and their errors
* ------------------------------------------------------------------------------

* A conversion starts at a CK rise with Q1 high. It samples 25 ns later, its
* D1 is read at 95 ns, its D2 at 145 ns and the stage-2 residue at 149.8 ns.
* A conversion is wrong when its rebuilt value misses the sampled level by
* more than 4 LSB, or when a code reads 10. The first two conversions that
* start after the bias runs, and after the release at 1400 ns, may be wrong.
* Conversions cut by the reset pulse or by the end of the record are skipped.
let lsb     = 1.6/1024
let limit   = 4*lsb
meas tran vsupply find v(vdda) at=1290n
let half    = vsupply/2
let pulse   = 1300e-9
let release = 1400e-9
let after_bias    = 0
let after_release = 0
let checked_bias    = 0
let checked_release = 0
let wrong_bias      = 0
let wrong_release   = 0
let right_bias      = 0
let right_release   = 0
let j = 0
while j < 35
  let tck = 10e-9 + j*50e-9
  let tq1 = tck + 20e-9
  let tr  = tck + 149.8e-9
  unlet mq1
  meas tran mq1 find v(q1) at=$&tq1
  if mq1 > half
    if tr < 1819e-9
      let ts  = tck + 25e-9
      let td1 = tck + 95e-9
      let td2 = tck + 145e-9
      unlet mx m1h m1l m2h m2l mrp mrn
      meas tran mx  find v(level) at=$&ts
      meas tran m1h find v(d1_1)  at=$&td1
      meas tran m1l find v(d1_0)  at=$&td1
      meas tran m2h find v(d2_1)  at=$&td2
      meas tran m2l find v(d2_0)  at=$&td2
      meas tran mrp find v(resp)  at=$&tr
      meas tran mrn find v(resn)  at=$&tr
      let c1h = m1h gt half
      let c1l = m1l gt half
      let c2h = m2h gt half
      let c2l = m2l gt half
      let residue = mrp - mrn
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
      echo "powerup: conversion at $&tns ns, level $&mx, rebuilt $&rebuilt, error $&error_lsb LSB, wrong $&bad"

      * ramp window, up to the reset pulse
      if tr < pulse
        if bad > 0
          let right_bias = tck + 100e-9
        end
        if tck > bias_run
          let after_bias = after_bias + 1
          if after_bias > 2
            let checked_bias = checked_bias + 1
            let wrong_bias = wrong_bias + bad
          end
        end
      end

      * release window
      if tck > release
        if bad > 0
          let right_release = tck + 100e-9
        end
        let after_release = after_release + 1
        if after_release > 2
          let checked_release = checked_release + 1
          let wrong_release = wrong_release + bad
        end
      end
    end
  end
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Start-up and recovery figures
* ------------------------------------------------------------------------------

* Codes are right from the start of the conversion after the last wrong one,
* counted from the bias running and from the release (0 when right before).
* No figure comes from a bias that never ran or from a window with no
* conversion checked in it.
let bias_ns          = bias_run*1e9
let bias_right_ns    = (right_bias - bias_run)*1e9
let release_right_ns = (right_release - release)*1e9
if right_bias < bias_run
  let bias_right_ns = 0
end
if right_release < release
  let release_right_ns = 0
end
echo "bias_running_ns = $&bias_ns"
if vbn_end > 0.3
  if checked_bias > 0
    echo "wrong_after_bias = $&wrong_bias"
    echo "codes_right_after_bias_ns = $&bias_right_ns"
  end
end
if checked_release > 0
  echo "wrong_after_release = $&wrong_release"
  echo "codes_right_after_release_ns = $&release_right_ns"
end
.endc
.end
