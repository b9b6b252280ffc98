* ------------------------------------------------------------------------------
* noise.inc    Sampling and amplify noise of both stages
* ------------------------------------------------------------------------------

.include ../../spice/stage1.spice
.include ../nextload.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vbench  vdd     0  {vdd}
vdd_a   vdda_a  0  {vdd}
vdd_b   vdda_b  0  {vdd}
vdd_s   vdda_s  0  {vdd}
vcm     vcm     0  0.9
vrefp   vrefp   0  1.3
vrefn   vrefn   0  0.5

xbias_a vcm vcmi_a ibias_a a_c1h a_c1l a_c2h a_c2l vdd 0 bias
xbias_b vcm vcmi_b ibias_b b_c1h b_c1l b_c2h b_c2l vdd 0 bias
xbias_s vcm vcmi_s s_iop s_c1h s_c1l s_c2h s_c2l vdd 0 bias
xld_a1  a_c1h a_c1h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_a2  a_c1l a_c1l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b1  b_c1h b_c1h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b2  b_c1l b_c1l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_s0  s_iop  s_iop  0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xld_s1  s_c1h  s_c1h  0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_s2  s_c1l  s_c1l  0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_s3  s_c2h  s_c2h  0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_s4  s_c2l  s_c2l  0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* The constant-gm core has a second, dead operating point, and the operating
* point with stiff summing-node holds has a railed one (ss_cold).
.nodeset v(xbias_a.vbn)=0.75 v(xbias_b.vbn)=0.75 v(xbias_s.vbn)=0.75
.nodeset v(a_outp)=0.9 v(a_outn)=0.9 v(b_outp)=0.9 v(b_outn)=0.9 v(xa.cmfb)=0.72 v(xb.cmfb)=0.72

* ------------------------------------------------------------------------------
* Reset and phases
* ------------------------------------------------------------------------------

* The DC value of each clock is the static state of .op and .noise, and the
* pulse is the clocked sequence that settles the held nodes.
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
vs_q3   s_q3_src   0  dc 1.8   pulse(0   1.8 40n  100p 100p 10u 20u)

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

* ------------------------------------------------------------------------------
* Copy s, stage-1 sampler tracking
* ------------------------------------------------------------------------------

* Q3 and Q3P from kit cells as in the front end; the amplify, Q4 and DAC
* switches are open.
xs_aq3  vdd vdd s_q3_src 0 0 vdd vdd s_q3int sky130_fd_sc_hd__and3_1
xs_bq3  s_q3int  0 0 vdd vdd s_q3  sky130_fd_sc_hd__buf_2
xs_iq3  s_q3int  0 0 vdd vdd s_q3b sky130_fd_sc_hd__inv_2
xs_bq3p s_q3_src 0 0 vdd vdd s_q3p sky130_fd_sc_hd__buf_8

vs_inp  s_srcp  0  dc 0.9 ac 0.5
vs_inn  s_srcn  0  dc 0.9 ac -0.5
rs_inp  s_srcp  s_inp  50
rs_inn  s_srcn  s_inn  50

xs      s_inp s_inn s_csp s_cfp s_csn s_cfn s_ahp s_alp s_ahn s_aln s_bhp s_blp s_bhn s_bln
+       s_x1p s_x1n s_y1hp s_y1hn s_y1lp s_y1ln vcmi_s s_q3 s_q3b s_q3p vdda_s 0 sampler
xs_sw   s_csp s_cfp s_csn s_cfn s_ahp s_alp s_ahn s_aln s_bhp s_blp s_bhn s_bln s_x1p s_x1n
+       vcm vcm s_opip s_opin vcm vrefp vrefn 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdda_s 0 stage1_switches
rs_opip s_opip vcmi_s 1g noisy=0
rs_opin s_opin vcmi_s 1g noisy=0

* Sampled voltage of Cs and Cf together, differential
es_np   s_np 0 vol='(v(s_csp) + v(s_cfp))/2 - v(s_x1p)'
es_nn   s_nn 0 vol='(v(s_csn) + v(s_cfn))/2 - v(s_x1n)'

* ------------------------------------------------------------------------------
* Copy a, stage-1 amplify (Q2)
* ------------------------------------------------------------------------------

xa      a_inp a_inn a_outp a_outn a_outp a_outn vcm vcmi_a ibias_a a_q1 a_q1b a_q2 a_q2b rst rstb vdda_a 0 opamp
xa_s1   vcm vcm a_outp a_outn a_inp a_inn vcm vcmi_a vrefp vrefn a_y1hp a_y1hn a_y1lp a_y1ln
+       vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage1
xa_s2   a_outp a_outn a_inp a_inn vcm vcmi_a vrefp vrefn a_y2hp a_y2hn a_y2lp a_y2ln
+       0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 mdac
xa_c2h  a_y2hp a_y2hn 0 a_d2h a_d2hb a_c2h vdd 0 comparator
xa_c2l  a_y2lp a_y2ln 0 a_d2l a_d2lb a_c2l vdd 0 comparator
xa_ns   a_outp a_outn 0 0 vcm vdd 0 nextload
ra_y1hp a_y1hp vcmi_a 1g noisy=0
ra_y1hn a_y1hn vcmi_a 1g noisy=0
ra_y1lp a_y1lp vcmi_a 1g noisy=0
ra_y1ln a_y1ln vcmi_a 1g noisy=0
ra_y2hp a_y2hp vcmi_a 1g noisy=0
ra_y2hn a_y2hn vcmi_a 1g noisy=0
ra_y2lp a_y2lp vcmi_a 1g noisy=0
ra_y2ln a_y2ln vcmi_a 1g noisy=0
ca_wop  a_outp 0 50f
ca_won  a_outn 0 50f

* Voltage that stage 2 samples onto Cs2 and Cf2, differential
ea_np   a_np 0 vol='(v(xa_s2.ap) + v(a_outp))/2 - v(xa_s2.xp)'
ea_nn   a_nn 0 vol='(v(xa_s2.an) + v(a_outn))/2 - v(xa_s2.xn)'

* ------------------------------------------------------------------------------
* Copy b, stage-2 amplify (Q1)
* ------------------------------------------------------------------------------

xb      b_inp b_inn b_outp b_outn b_outp b_outn vcm vcmi_b ibias_b b_q1 b_q1b b_q2 b_q2b rst rstb vdda_b 0 opamp
xb_s2   b_outp b_outn b_inp b_inn vcm vcmi_b vrefp vrefn b_y2hp b_y2hn b_y2lp b_y2ln
+       vdd 0 vdd 0 vdd 0 0 0 vdd vdd 0 0 vdd vdd 0 mdac
xb_c2h  b_y2hp b_y2hn 0 b_d2h b_d2hb b_c2h vdd 0 comparator
xb_c2l  b_y2lp b_y2ln 0 b_d2l b_d2lb b_c2l vdd 0 comparator
xb_s1   vcm vcm b_outp b_outn b_inp b_inn vcm vcmi_b vrefp vrefn b_y1hp b_y1hn b_y1lp b_y1ln
+       0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 stage1
xb_ns   b_outp b_outn vdd vdd vcm vdd 0 nextload
rb_x1p  xb_s1.x1p vcmi_b 1g noisy=0
rb_x1n  xb_s1.x1n vcmi_b 1g noisy=0
rb_y1hp b_y1hp vcmi_b 1g noisy=0
rb_y1hn b_y1hn vcmi_b 1g noisy=0
rb_y1lp b_y1lp vcmi_b 1g noisy=0
rb_y1ln b_y1ln vcmi_b 1g noisy=0
cb_wop  b_outp 0 50f
cb_won  b_outn 0 50f

* ------------------------------------------------------------------------------
* Holds for the floating nodes
* ------------------------------------------------------------------------------

* Open in the transient, closed for .op and .noise at the settled transient
* values. The summing-node holds follow the differential output and the CMFB
* node holds follow the output common mode, as in the stability bench. The
* boost capacitors' plates T of the tracking sampler leak up to 4.4 nA through
* the wells of the devices whose bulk they are (ff_hot), so they are held
* through 100 kohm. Every hold is noiseless, so that only the circuit's own
* devices make noise.
vh_axp  h0_axp 0 0.6
vh_axn  h0_axn 0 0.6
vh_acm  h0_acm 0 0.6
vh_bxp  h0_bxp 0 0.6
vh_bxn  h0_bxn 0 0.6
vh_bcm  h0_bcm 0 0.6
vh_stp  h_stp  0 2.5
vh_stn  h_stn  0 2.5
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
rh_axp  a_inp    h_axp 1e18 noisy=0
rh_axn  a_inn    h_axn 1e18 noisy=0
rh_acm  xa.cmfb  h_acm 1e18 noisy=0
rh_bxp  b_inp    h_bxp 1e18 noisy=0
rh_bxn  b_inn    h_bxn 1e18 noisy=0
rh_bcm  xb.cmfb  h_bcm 1e18 noisy=0
rh_stp  xs.xbootp_t h_stp 1e18 noisy=0
rh_stn  xs.xbootn_t h_stn 1e18 noisy=0

.option reltol=1e-4

.control
set num_threads=1
set settled = 1
set held = 1

* ------------------------------------------------------------------------------
* Settling transient
* ------------------------------------------------------------------------------

save a_inp a_inn xa.cmfb b_inp b_inn xb.cmfb a_outp a_outn b_outp b_outn xs.xbootp_t xs.xbootn_t
tran 2n 500n
foreach node a_inp a_inn a_outp a_outn
  meas tran end_{$node} find v($node) at=499n
  meas tran prev_{$node} find v($node) at=399n
end
foreach node b_inp b_inn b_outp b_outn
  meas tran end_{$node} find v($node) at=449n
  meas tran prev_{$node} find v($node) at=349n
end
meas tran end_a_cmfb find v(xa.cmfb) at=499n
meas tran prev_a_cmfb find v(xa.cmfb) at=399n
meas tran end_b_cmfb find v(xb.cmfb) at=449n
meas tran prev_b_cmfb find v(xb.cmfb) at=349n
meas tran end_stp find v(xs.xbootp_t) at=499n
meas tran prev_stp find v(xs.xbootp_t) at=399n
meas tran end_stn find v(xs.xbootn_t) at=499n
meas tran prev_stn find v(xs.xbootn_t) at=399n
let drift = 0
foreach node a_inp a_inn a_cmfb b_inp b_inn b_cmfb stp stn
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

* ------------------------------------------------------------------------------
* Operating point with the held nodes
* ------------------------------------------------------------------------------

alter vh_axp dc = $&end_a_inp
alter vh_axn dc = $&end_a_inn
alter vh_acm dc = $&end_a_cmfb
alter vh_bxp dc = $&end_b_inp
alter vh_bxn dc = $&end_b_inn
alter vh_bcm dc = $&end_b_cmfb
alter vh_stp dc = $&end_stp
alter vh_stn dc = $&end_stn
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
alter rh_stp = 100k
alter rh_stn = 100k
op

let worst = 0
let op_a_cmfb = v(xa.cmfb)
let op_b_cmfb = v(xb.cmfb)
let op_stp = v(xs.xbootp_t)
let op_stn = v(xs.xbootn_t)
foreach node a_inp a_inn b_inp b_inn
  let op_{$node} = v($node)
end
foreach node a_inp a_inn a_cmfb b_inp b_inn b_cmfb stp stn
  let off = abs(op_{$node} - tran1.end_{$node})
  if off > worst
    let worst = off
  end
end
let worst_mv = worst*1e3
echo "held_offset_mv = $&worst_mv"
if worst > 5m
  set held = 0
end

* ------------------------------------------------------------------------------
* Noise, integrated from 10 kHz to 100 GHz
* ------------------------------------------------------------------------------

save all

* Each sampled voltage takes in the whole band of its network, so the noise
* is integrated far beyond every closed-loop and switch bandwidth. Stage 2
* samples the opamp's stage-1 amplify noise with its own switches' noise, and
* the next stage samples the stage-2 amplify output.
if $settled = 1 and $held = 1
  noise v(s_np, s_nn) vs_inp dec 5 10k 100g
  let sampling_v = onoise_total
  echo "noise_sampling_v = $&sampling_v"
  noise v(a_np, a_nn) vs_inp dec 5 10k 100g
  let stage2_v = onoise_total
  echo "noise_stage2_sampled_v = $&stage2_v"
  noise v(b_outp, b_outn) vs_inp dec 5 10k 100g
  let amplify2_v = onoise_total
  echo "noise_amplify2_v = $&amplify2_v"
  else
  echo "noise: held nodes not settled or operating point more than 5 mV off the transient, no noise figure"
end
.endc
