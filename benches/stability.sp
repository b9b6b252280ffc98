stability: opamp loop gain in both amplify configurations
* ------------------------------------------------------------------------------
* stability.sp    Opamp loop gain in both amplify configurations
* ------------------------------------------------------------------------------

.include ../spice/stage1.spice
.include nextload.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vbench  vdd     0  {vdd}
vdd_a   vdda_a  0  {vdd}
vdd_b   vdda_b  0  {vdd}
vdd_c   vdda_c  0  {vdd}
vcm     vcm     0  0.9
vrefp   vrefp   0  1.3
vrefn   vrefn   0  0.5

* One bias block per opamp copy. Bias outputs with no comparator here end in
* their own diodes, and the opamp current is read through a 0 V source.
xbias_a vcm vcmi_a ibs_a a_c1h a_c1l a_c2h a_c2l vdd 0 bias
xbias_b vcm vcmi_b ibs_b b_c1h b_c1l b_c2h b_c2l vdd 0 bias
xbias_c vcm vcmi_c ibs_c c_c1h c_c1l c_c2h c_c2l vdd 0 bias
vib_a   ibs_a ibias_a 0
vib_b   ibs_b ibias_b 0
vib_c   ibs_c ibias_c 0
xld_a1  a_c1h a_c1h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_a2  a_c1l a_c1l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b1  b_c1h b_c1h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b2  b_c1l b_c1l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_c1  c_c1h c_c1h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_c2  c_c1l c_c1l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_c3  c_c2h c_c2h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_c4  c_c2l c_c2l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* The constant-gm core has a second, dead operating point. The nodeset starts
* the operating point in the running state, as after its own start-up.
.nodeset v(xbias_a.vbn)=0.75 v(xbias_b.vbn)=0.75 v(xbias_c.vbn)=0.75
* The operating point with stiff summing-node holds also has a railed state
* (ss_cold), so the amplifier nodes start from their running values.
.nodeset v(a_outp)=0.9 v(a_outn)=0.9 v(b_outp)=0.9 v(b_outn)=0.9 v(xa.cmfb)=0.72 v(xb.cmfb)=0.72

* ------------------------------------------------------------------------------
* Reset and phases
* ------------------------------------------------------------------------------

* The DC value of each clock is the static amplify state used by .op and .ac,
* and the pulse is the clocked sequence used by the settling transient.
vrst    rst_src    0  dc 0     pulse(1.8 0   100n 100p 100p 10u 20u)
vrstb   rstb_src   0  dc 1.8   pulse(0   1.8 100n 100p 100p 10u 20u)
va_q1   a_q1_src   0  dc 0     pulse(0   1.8 101n 100p 100p 48.9n 100n)
va_q1b  a_q1b_src  0  dc 1.8   pulse(1.8 0   101n 100p 100p 48.9n 100n)
va_q2   a_q2_src   0  dc 1.8   pulse(0   1.8 151n 100p 100p 48.9n 100n)
va_q2b  a_q2b_src  0  dc 0     pulse(1.8 0   151n 100p 100p 48.9n 100n)
vb_q1   b_q1_src   0  dc 1.8   pulse(0   1.8 101n 100p 100p 48.9n 100n)
vb_q1b  b_q1b_src  0  dc 0     pulse(1.8 0   101n 100p 100p 48.9n 100n)
vb_q2   b_q2_src   0  dc 0     pulse(0   1.8 151n 100p 100p 48.9n 100n)
vb_q2b  b_q2b_src  0  dc 1.8   pulse(1.8 0   151n 100p 100p 48.9n 100n)
vc_rst  c_rst_src  0  dc 0     pulse(1.8 1.8 0 100p 100p 10u 20u)
vc_rstb c_rstb_src 0  dc 1.8   pulse(0   0   0 100p 100p 10u 20u)

* driver impedance
rrst    rst_src    rst     50
rrstb   rstb_src   rstb    50
ra_q1   a_q1_src   a_q1    50
ra_q1b  a_q1b_src  a_q1b   50
ra_q2   a_q2_src   a_q2    50
ra_q2b  a_q2b_src  a_q2b   50
rb_q1   b_q1_src   b_q1    50
rb_q1b  b_q1b_src  b_q1b   50
rb_q2   b_q2_src   b_q2    50
rb_q2b  b_q2b_src  b_q2b   50
rc_rst  c_rst_src  c_rst   50
rc_rstb c_rstb_src c_rstb  50

* ------------------------------------------------------------------------------
* Copy a, stage-1 amplify (Q2)
* ------------------------------------------------------------------------------

* The Tian probe sits between the output stage (OUTP, OUTN) and everything it
* drives, the sense pins included, so both the differential loop and the CMFB
* loop pass through it.
xa      a_inp a_inn a_drvp a_drvn a_outp a_outn vcm vcmi_a ibias_a a_q1 a_q1b a_q2 a_q2b rst rstb vdda_a 0 opamp

* Tian probes
va_pp   a_drvp a_outp dc 0 ac 0
va_pn   a_drvn a_outn dc 0 ac 0
ia_pp   0 a_drvp dc 0 ac 0
ia_pn   0 a_drvn dc 0 ac 0

* Stage 1 amplifies with D1 = 0 and Q4 closed, stage 2 samples residue 1 and
* sub-ADC2 tracks it, and the next stage is off. The phases are static levels.
xa_s1   vcm vcm a_outp a_outn a_inp a_inn vcm vcmi_a vrefp vrefn a_y1hp a_y1hn a_y1lp a_y1ln
+       vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage1
xa_s2   a_outp a_outn a_inp a_inn vcm vcmi_a vrefp vrefn a_y2hp a_y2hn a_y2lp a_y2ln
+       0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 mdac
xa_c2h  a_y2hp a_y2hn 0 a_d2h a_d2hb a_c2h vdd 0 comparator
xa_c2l  a_y2lp a_y2ln 0 a_d2l a_d2lb a_c2l vdd 0 comparator
xa_ns   a_outp a_outn 0 0 vcm vdd 0 nextload

* The islands off the loop get a DC path for the operating point
ra_y1hp a_y1hp vcmi_a 1g
ra_y1hn a_y1hn vcmi_a 1g
ra_y1lp a_y1lp vcmi_a 1g
ra_y1ln a_y1ln vcmi_a 1g
ra_y2hp a_y2hp vcmi_a 1g
ra_y2hn a_y2hn vcmi_a 1g
ra_y2lp a_y2lp vcmi_a 1g
ra_y2ln a_y2ln vcmi_a 1g

* output wire load estimate
ca_wop    a_outp 0 50f
ca_won    a_outn 0 50f

* ------------------------------------------------------------------------------
* Copy b, stage-2 amplify (Q1)
* ------------------------------------------------------------------------------

xb      b_inp b_inn b_drvp b_drvn b_outp b_outn vcm vcmi_b ibias_b b_q1 b_q1b b_q2 b_q2b rst rstb vdda_b 0 opamp

* Tian probes
vb_pp   b_drvp b_outp dc 0 ac 0
vb_pn   b_drvn b_outn dc 0 ac 0
ib_pp   0 b_drvp dc 0 ac 0
ib_pn   0 b_drvn dc 0 ac 0

* Stage 2 amplifies with D2 = 0 into the next stage, stage 1 holds its
* sample with the amplify and Cf switches open.
xb_s2   b_outp b_outn b_inp b_inn vcm vcmi_b vrefp vrefn b_y2hp b_y2hn b_y2lp b_y2ln
+       vdd 0 vdd 0 vdd 0 0 0 vdd vdd 0 0 vdd vdd 0 mdac
xb_c2h  b_y2hp b_y2hn 0 b_d2h b_d2hb b_c2h vdd 0 comparator
xb_c2l  b_y2lp b_y2ln 0 b_d2l b_d2lb b_c2l vdd 0 comparator
xb_s1   vcm vcm b_outp b_outn b_inp b_inn vcm vcmi_b vrefp vrefn b_y1hp b_y1hn b_y1lp b_y1ln
+       0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 stage1
xb_ns   b_outp b_outn vdd vdd vcm vdd 0 nextload

rb_x1p  xb_s1.x1p vcmi_b 1g
rb_x1n  xb_s1.x1n vcmi_b 1g
rb_y1hp b_y1hp vcmi_b 1g
rb_y1hn b_y1hn vcmi_b 1g
rb_y1lp b_y1lp vcmi_b 1g
rb_y1ln b_y1ln vcmi_b 1g

* output wire load estimate
cb_wop    b_outp 0 50f
cb_won    b_outn 0 50f

* ------------------------------------------------------------------------------
* Copy c, open loop
* ------------------------------------------------------------------------------

* The differential output returns to the inputs through a 1e9 s low-pass, so
* the operating point has no offset and every test frequency sees open loop.
xc      c_inp c_inn c_outp c_outn c_outp c_outn vcm vcmi_c ibias_c 0 vdd 0 vdd c_rst c_rstb vdda_c 0 opamp
ec_lpi  c_lpi 0 c_outp c_outn 1
rc_lp   c_lpi c_lpo 1g
cc_lp   c_lpo 0 1
ec_inp  c_inpx 0 vol='v(vcmi_c) - 0.5*v(c_lpo)'
ec_inn  c_innx 0 vol='v(vcmi_c) + 0.5*v(c_lpo)'
vc_acp  c_inp c_inpx dc 0 ac 0.5
vc_acn  c_inn c_innx dc 0 ac 0.5 180

* load as seen in Q2: 0.7 pF stage 2, two sub-ADC2 inputs, wire, Cf in series with Cs
cc_lop  c_outp 0 1.1p
cc_lon  c_outn 0 1.1p

* common-mode drive of the CMFB node, for gm_cm against gm1
vc_inj  c_inj 0 dc 0 ac 0
cc_inj  c_inj xc.cmfb 1p

* ------------------------------------------------------------------------------
* Holds for the floating switched-capacitor nodes
* ------------------------------------------------------------------------------

* Open during the transient, 1 Gohm for .op and .ac. Each hold source sits at
* the settled transient value and follows the output as the capacitors would:
* the CMFB node one for one with the output common mode, a summing node by
* Cf/(Cf + Cs) with the differential output that feeds it. A hold to a fixed
* level would leave the DC loops open, so a few pA of gate leakage would rail
* the outputs of the operating point. The summing-node holds are 10 Mohm and
* follow the differential output only: the drawn sampler and the mdac leak
* 14 pA at tt and about 60 pA at 85 C, which put 1 Gohm holds up to 60 mV off
* their transient values, and a 10 mV common-mode difference of the outputs
* would otherwise move them 5 mV.
vh_axp  h0_axp 0 0.6
vh_axn  h0_axn 0 0.6
vh_acm  h0_acm 0 0.6
vh_bxp  h0_bxp 0 0.6
vh_bxn  h0_bxn 0 0.6
vh_bcm  h0_bcm 0 0.6
vo_aop  o_aop  0 0.9
vo_aon  o_aon  0 0.9
vo_bop  o_bop  0 0.9
vo_bon  o_bon  0 0.9
eh_axp  h_axp h0_axp vol='0.485*(v(a_outn) - v(a_outp) - v(o_aon) + v(o_aop))/2'
eh_axn  h_axn h0_axn vol='0.485*(v(a_outp) - v(a_outn) - v(o_aop) + v(o_aon))/2'
eh_acm  h_acm h0_acm vol='0.5*(v(a_outp) + v(a_outn) - v(o_aop) - v(o_aon))'
eh_bxp  h_bxp h0_bxp vol='0.48*(v(b_outn) - v(b_outp) - v(o_bon) + v(o_bop))/2'
eh_bxn  h_bxn h0_bxn vol='0.48*(v(b_outp) - v(b_outn) - v(o_bop) + v(o_bon))/2'
eh_bcm  h_bcm h0_bcm vol='0.5*(v(b_outp) + v(b_outn) - v(o_bop) - v(o_bon))'
eh_ccm  h_ccm h0_acm vol='0.5*(v(c_outp) + v(c_outn) - v(o_aop) - v(o_aon))'
rh_axp  a_inp    h_axp 1e18
rh_axn  a_inn    h_axn 1e18
rh_acm  xa.cmfb h_acm 1e18
rh_bxp  b_inp    h_bxp 1e18
rh_bxn  b_inn    h_bxn 1e18
rh_bcm  xb.cmfb h_bcm 1e18
rh_ccm  xc.cmfb h_ccm 1e18

.option reltol=1e-4

.control
set num_threads=1
set settled = 1
set held = 1
set alive = 1
set found = 1

* ------------------------------------------------------------------------------
* Settling transient with the CMFB clocked
* ------------------------------------------------------------------------------

* Copy a is read at the end of Q2, copy b at the end of Q1, and again one
* period earlier to show that the nodes have stopped moving.
save a_inp a_inn xa.cmfb b_inp b_inn xb.cmfb a_outp a_outn b_outp b_outn
tran 0.2n 800n
foreach node a_inp a_inn a_outp a_outn
  meas tran end_{$node} find v($node) at=799n
  meas tran prev_{$node} find v($node) at=699n
end
foreach node b_inp b_inn b_outp b_outn
  meas tran end_{$node} find v($node) at=749n
  meas tran prev_{$node} find v($node) at=649n
end
meas tran end_a_cmfb find v(xa.cmfb) at=799n
meas tran prev_a_cmfb find v(xa.cmfb) at=699n
meas tran end_b_cmfb find v(xb.cmfb) at=749n
meas tran prev_b_cmfb find v(xb.cmfb) at=649n
let drift = 0
foreach node a_inp a_inn a_cmfb b_inp b_inn b_cmfb
  let step = abs(end_{$node} - prev_{$node})
  if step > drift
    let drift = step
  end
end
let drift_mv = drift*1e3
echo "settle_drift_mv = $&drift_mv"
if drift > 1m
  set settled = 0
end
let tcm_a_mv = ((end_a_outp + end_a_outn)/2 - 0.9)*1e3
let tcm_b_mv = ((end_b_outp + end_b_outn)/2 - 0.9)*1e3
echo "tran_cm_error_q2_mv = $&tcm_a_mv"
echo "tran_cm_error_q1_mv = $&tcm_b_mv"
if abs(tcm_a_mv) > 20 or abs(tcm_b_mv) > 20
  set alive = 0
end

* ------------------------------------------------------------------------------
* Operating point with the held nodes
* ------------------------------------------------------------------------------

alter vh_axp dc = $&end_a_inp
alter vh_axn dc = $&end_a_inn
alter vh_acm dc = $&end_a_cmfb
alter vh_bxp dc = $&end_b_inp
alter vh_bxn dc = $&end_b_inn
alter vh_bcm dc = $&end_b_cmfb
alter vo_aop dc = $&end_a_outp
alter vo_aon dc = $&end_a_outn
alter vo_bop dc = $&end_b_outp
alter vo_bon dc = $&end_b_outn
alter rh_axp = 10meg
alter rh_axn = 10meg
alter rh_acm = 1g
alter rh_bxp = 10meg
alter rh_bxn = 10meg
alter rh_bcm = 1g
alter rh_ccm = 1g
delete all
op

let worst = 0
echo "node        transient   operating point"
let op_a_cmfb = v(xa.cmfb)
let op_b_cmfb = v(xb.cmfb)
foreach node a_inp a_inn b_inp b_inn
  let op_{$node} = v($node)
end
foreach node a_inp a_inn a_cmfb b_inp b_inn b_cmfb
  let opv = op_{$node}
  let trv = tran1.end_{$node}
  let off = abs(opv - trv)
  echo "{$node}  $&trv  $&opv"
  if off > worst
    let worst = off
  end
end
foreach node a_outp a_outn b_outp b_outn
  let opv = v($node)
  let trv = tran1.end_{$node}
  echo "{$node}  $&trv  $&opv"
end
let worst_mv = worst*1e3
echo "held_offset_mv = $&worst_mv"
if worst > 5m
  set held = 0
end

* outputs near VCM and balanced in both copies
let cm_a = (v(a_outp) + v(a_outn))/2 - 0.9
let cm_b = (v(b_outp) + v(b_outn))/2 - 0.9
let dm_a = v(a_outp) - v(a_outn)
let dm_b = v(b_outp) - v(b_outn)
let cm_a_mv = cm_a*1e3
let cm_b_mv = cm_b*1e3
echo "out_cm_error_q2_mv = $&cm_a_mv"
echo "out_cm_error_q1_mv = $&cm_b_mv"
if abs(cm_a) > 20m or abs(cm_b) > 20m or abs(dm_a) > 50m or abs(dm_b) > 50m
  set alive = 0
end
let ibias_ua = i(vib_a)*1e6
echo "ibias_ua = $&ibias_ua"
let supply = (-i(vdd_a) + i(vib_a))*1e3
echo "supply_ma = $&supply"

* ------------------------------------------------------------------------------
* Tian loop gain, differential then common mode
* ------------------------------------------------------------------------------

* run 1 and 2, differential voltage and current injection
alter va_pp acmag=1
alter va_pn acmag=1
alter @va_pn[acphase]=180
alter vb_pp acmag=1
alter vb_pn acmag=1
alter @vb_pn[acphase]=180
ac dec 20 10k 10g
let vxa1 = (v(a_drvp) - v(a_drvn))/2
let ixa1 = (i(va_pp) - i(va_pn))/2
let vxb1 = (v(b_drvp) - v(b_drvn))/2
let ixb1 = (i(vb_pp) - i(vb_pn))/2
alter va_pp acmag=0
alter va_pn acmag=0
alter vb_pp acmag=0
alter vb_pn acmag=0
alter ia_pp acmag=1
alter ia_pn acmag=1
alter @ia_pn[acphase]=180
alter ib_pp acmag=1
alter ib_pn acmag=1
alter @ib_pn[acphase]=180
ac dec 20 10k 10g
let vxa2 = (v(a_drvp) - v(a_drvn))/2
let ixa2 = (i(va_pp) - i(va_pn))/2
let vxb2 = (v(b_drvp) - v(b_drvn))/2
let ixb2 = (i(vb_pp) - i(vb_pn))/2
let t_q2_dm = -1/(1 - 1/(2*(ac1.ixa1*vxa2 - ac1.vxa1*ixa2) + ac1.vxa1 + ixa2))
let t_q1_dm = -1/(1 - 1/(2*(ac1.ixb1*vxb2 - ac1.vxb1*ixb2) + ac1.vxb1 + ixb2))

* run 3 and 4, common-mode voltage and current injection
alter ia_pp acmag=0
alter ia_pn acmag=0
alter ib_pp acmag=0
alter ib_pn acmag=0
alter va_pp acmag=1
alter va_pn acmag=1
alter @va_pn[acphase]=0
alter vb_pp acmag=1
alter vb_pn acmag=1
alter @vb_pn[acphase]=0
ac dec 20 10k 10g
let vxa3 = (v(a_drvp) + v(a_drvn))/2
let ixa3 = (i(va_pp) + i(va_pn))/2
let vxb3 = (v(b_drvp) + v(b_drvn))/2
let ixb3 = (i(vb_pp) + i(vb_pn))/2
alter va_pp acmag=0
alter va_pn acmag=0
alter vb_pp acmag=0
alter vb_pn acmag=0
alter ia_pp acmag=1
alter ia_pn acmag=1
alter @ia_pn[acphase]=0
alter ib_pp acmag=1
alter ib_pn acmag=1
alter @ib_pn[acphase]=0
ac dec 20 10k 10g
let vxa4 = (v(a_drvp) + v(a_drvn))/2
let ixa4 = (i(va_pp) + i(va_pn))/2
let vxb4 = (v(b_drvp) + v(b_drvn))/2
let ixb4 = (i(vb_pp) + i(vb_pn))/2
let t_q2_cm = -1/(1 - 1/(2*(ac3.ixa3*vxa4 - ac3.vxa3*ixa4) + ac3.vxa3 + ixa4))
let t_q1_cm = -1/(1 - 1/(2*(ac3.ixb3*vxb4 - ac3.vxb3*ixb4) + ac3.vxb3 + ixb4))
let t_q2_dm = ac2.t_q2_dm
let t_q1_dm = ac2.t_q1_dm

* ------------------------------------------------------------------------------
* Unity-gain frequency and margin of each loop
* ------------------------------------------------------------------------------

* The last downward crossing of unity is taken, interpolated on log frequency.
* A loop that never reaches 40 dB or never crosses unity gives no margin.
let worst_pm = 1000
let f = real(frequency)
let npts = length(f)
foreach loop q2_dm q2_cm q1_dm q1_cm
  let gain = mag(t_{$loop})
  let phase = cph(t_{$loop})*180/pi
  let peak_db = 20*log10(vecmax(gain))
  let k = 1
  let idx = 0
  while k < npts
    if gain[k-1] >= 1 and gain[k] < 1
      let idx = k
    end
    let k = k + 1
  end
  if idx = 0 or peak_db < 40
    set found = 0
    echo "loop {$loop}: no unity crossing or under 40 dB of loop gain"
  else
    let g0 = log10(gain[idx-1])
    let g1 = log10(gain[idx])
    let w = g0/(g0 - g1)
    let lf = log10(f[idx-1]) + w*(log10(f[idx]) - log10(f[idx-1]))
    let ugf_mhz = 10^lf/1e6
    let ph = phase[idx-1] + w*(phase[idx] - phase[idx-1])
    let pm = 180 + ph
    while pm > 360
      let pm = pm - 360
    end
    echo "pm_{$loop}_deg = $&pm"
    echo "ugf_{$loop}_mhz = $&ugf_mhz"
    echo "loop_gain_{$loop}_db = $&peak_db"
    if pm < worst_pm
      let worst_pm = pm
    end
  end
end
set worst_pm = "$&worst_pm"

* ------------------------------------------------------------------------------
* DC gain, GBW and gm_cm, open-loop copy
* ------------------------------------------------------------------------------

alter ib_pp acmag=0
alter ib_pn acmag=0
alter ia_pp acmag=0
alter ia_pn acmag=0
ac lin 1 1 1
let a0 = 20*log10(mag(v(c_outp) - v(c_outn)))
echo "dc_gain_db = $&a0"
ac dec 20 1meg 10g
let gain = mag(v(c_outp) - v(c_outn))
let f = real(frequency)
let a_1meg = gain[0]
set a_1meg = "$&a_1meg"
let k = 1
let idx = 0
while k < length(f)
  if gain[k-1] >= 1 and gain[k] < 1
    let idx = k
  end
  let k = k + 1
end
if idx > 0
  let w = log10(gain[idx-1])/(log10(gain[idx-1]) - log10(gain[idx]))
  let gbw_mhz = 10^(log10(f[idx-1]) + w*(log10(f[idx]) - log10(f[idx-1])))/1e6
  echo "gbw_loaded_mhz = $&gbw_mhz"
end

* Both modes meet the same Miller integrator at 1 MHz, so the ratio of the
* output common mode per CMFB volt to the differential gain is gm_cm/gm1.
alter vc_acp acmag=0
alter vc_acn acmag=0
alter vc_inj acmag=1
ac lin 1 1meg 1meg
let a_cm = mag((v(c_outp) + v(c_outn))/2/v(xc.cmfb))
let gm_ratio = a_cm/$a_1meg
echo "gm_cm_over_gm1 = $&gm_ratio"

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

if $settled = 0
  echo "no phase margin: switched-capacitor nodes still moving at the end of the transient"
end
if $held = 0
  echo "no phase margin: held operating point more than 5 mV off the transient"
end
if $alive = 0
  echo "no phase margin: output common mode more than 20 mV off VCM, or outputs unbalanced"
end
if $settled = 1 and $held = 1 and $alive = 1 and $found = 1
  echo "phase_margin_deg = $worst_pm"
end
.endc

.end
