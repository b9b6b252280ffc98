settling: opamp amplify settling of full-scale steps
* ------------------------------------------------------------------------------
* settling.sp    Amplify settling of full-scale steps in both configurations
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vbench  vdd     0  {vdd}
vdd_a   vdda_a  0  {vdd}
vdd_b   vdda_b  0  {vdd}
vcm     vcm     0  0.9

xbias_a vcm vcmi_a ibias_a a_c1h a_c1l a_c2h a_c2l vdd 0 bias
xbias_b vcm vcmi_b ibias_b b_c1h b_c1l b_c2h b_c2l vdd 0 bias
xld_a1  a_c1h a_c1h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_a2  a_c1l a_c1l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_a3  a_c2h a_c2h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_a4  a_c2l a_c2l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b1  b_c1h b_c1h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b2  b_c1l b_c1l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b3  b_c2h b_c2h 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xld_b4  b_c2l b_c2l 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* ------------------------------------------------------------------------------
* DAC levels
* ------------------------------------------------------------------------------

* Each plate leaves VCM after reset and then swaps between VREFP and VREFN at
* the start of every amplify phase of its copy, so from the second phase on
* every step is 1.6 V differential, rising and falling in turn. The steps of
* the third and fourth conversions are read, once the CMFB has left reset.
va_dacp a_dacp_src 0 pwl(0 0.9 151n 0.9 151.1n 1.3 251n 1.3 251.1n 0.5 351n 0.5 351.1n 1.3 451n 1.3 451.1n 0.5)
va_dacn a_dacn_src 0 pwl(0 0.9 151n 0.9 151.1n 0.5 251n 0.5 251.1n 1.3 351n 1.3 351.1n 0.5 451n 0.5 451.1n 1.3)
vb_dacp b_dacp_src 0 pwl(0 0.9 101n 0.9 101.1n 1.3 201n 1.3 201.1n 0.5 301n 0.5 301.1n 1.3 401n 1.3 401.1n 0.5)
vb_dacn b_dacn_src 0 pwl(0 0.9 101n 0.9 101.1n 0.5 201n 0.5 201.1n 1.3 301n 1.3 301.1n 0.5 401n 0.5 401.1n 1.3)
ra_dacp a_dacp_src a_dacp 50
ra_dacn a_dacn_src a_dacn 50
rb_dacp b_dacp_src b_dacp 50
rb_dacn b_dacn_src b_dacn 50

* The constant-gm core has a second, dead operating point. The nodeset starts
* the operating point in the running state, as after its own start-up.
.nodeset v(xbias_a.vbn)=0.75 v(xbias_b.vbn)=0.75

* ------------------------------------------------------------------------------
* Reset and phases
* ------------------------------------------------------------------------------

vrst    rst_src    0  pulse(1.8 0   100n 100p 100p 10u 20u)
vrstb   rstb_src   0  pulse(0   1.8 100n 100p 100p 10u 20u)
vq1     q1_src     0  pulse(0   1.8 101n 100p 100p 48.9n 100n)
vq1b    q1b_src    0  pulse(1.8 0   101n 100p 100p 48.9n 100n)
vq2     q2_src     0  pulse(0   1.8 151n 100p 100p 48.9n 100n)
vq2b    q2b_src    0  pulse(1.8 0   151n 100p 100p 48.9n 100n)
rrst    rst_src    rst     50
rrstb   rstb_src   rstb    50
rq1     q1_src     q1      50
rq1b    q1b_src    q1b     50
rq2     q2_src     q2      50
rq2b    q2b_src    q2b     50

* ------------------------------------------------------------------------------
* Copy a, stage-1 amplify (Q2)
* ------------------------------------------------------------------------------

xa      a_inp a_inn a_outp a_outn a_outp a_outn vcm vcmi_a ibias_a q1 q1b q2 q2b rst rstb vdda_a 0 opamp

* summing-node switches, on in Q2
xa_sin_p  a_inp vdd a_xp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa_sin_n  a_inn vdd a_xn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
ca_wxp    a_xp 0 30f
ca_wxn    a_xn 0 30f

* feedback capacitors through their output gates, OUTP onto the INN node
xa_fgp_n  a_outp vdd a_fn 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa_fgp_p  a_outp 0   a_fn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xa_fgn_n  a_outn vdd a_fp 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa_fgn_p  a_outn 0   a_fp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xa_cf_n   a_fn a_xn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xa_cf_p   a_fp a_xp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* sampling capacitors on the DAC levels
xa_cs_n   a_xn a_dn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xa_cs_p   a_xp a_dp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xa_dgn_n  a_dn vdd a_dacn 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa_dgn_p  a_dn 0   a_dacn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xa_dgp_n  a_dp vdd a_dacp 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa_dgp_p  a_dp 0   a_dacp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58

* stage-2 sampling load, 0.7 pF on a bottom plate at VCMI
xa_s2p_n  a_outp vdd a_s2p 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa_s2p_p  a_outp 0   a_s2p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xa_s2n_n  a_outn vdd a_s2n 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa_s2n_p  a_outn 0   a_s2n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xa_c2p    a_s2p a_b2p sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xa_c2n    a_s2n a_b2n sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xa_b2p    a_b2p vdd vcmi_a 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa_b2n    a_b2n vdd vcmi_a 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sub-ADC2 inputs, two per side, 100 fF onto about 60 fF of preamp gate
* The 1 Gohm resistors stand in for the Y2 reset level, which is not part of
* the loop, and set a DC point for the operating point.
xa_y1p_n  a_outp vdd a_t1p 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa_y1p_p  a_outp 0   a_t1p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa_y2p_n  a_outp vdd a_t2p 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa_y2p_p  a_outp 0   a_t2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa_y1n_n  a_outn vdd a_t1n 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa_y1n_p  a_outn 0   a_t1n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa_y2n_n  a_outn vdd a_t2n 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa_y2n_p  a_outn 0   a_t2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa_ca1p   a_t1p a_y1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xa_ca2p   a_t2p a_y2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xa_ca1n   a_t1n a_y1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xa_ca2n   a_t2n a_y2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xa_cg1p   a_y1p 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xa_cg2p   a_y2p 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xa_cg1n   a_y1n 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xa_cg2n   a_y2n 0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
ra_y1p    a_y1p vcmi_a 1g
ra_y2p    a_y2p vcmi_a 1g
ra_y1n    a_y1n vcmi_a 1g
ra_y2n    a_y2n vcmi_a 1g

* output wire load estimate
ca_wop    a_outp 0 50f
ca_won    a_outn 0 50f

* ------------------------------------------------------------------------------
* Copy b, stage-2 amplify (Q1)
* ------------------------------------------------------------------------------

xb      b_inp b_inn b_outp b_outn b_outp b_outn vcm vcmi_b ibias_b q1 q1b q2 q2b rst rstb vdda_b 0 opamp

* summing-node switches, on in Q1
xb_sin_p  b_inp vdd b_xp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb_sin_n  b_inn vdd b_xn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
cb_wxp    b_xp 0 30f
cb_wxn    b_xn 0 30f

* feedback capacitors, hard-wired, OUTP onto the INN node
xb_cf_n   b_outp b_xn sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xb_cf_p   b_outn b_xp sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* sampling capacitors on the DAC levels
xb_cs_n   b_xn b_dn sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xb_cs_p   b_xp b_dp sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xb_dgn_n  b_dn vdd b_dacn 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xb_dgn_p  b_dn 0   b_dacn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xb_dgp_n  b_dp vdd b_dacp 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xb_dgp_p  b_dp 0   b_dacp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58

* next-stage sampling load, 0.5 pF through its switch
xb_nsp_n  b_outp vdd b_nsp 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xb_nsp_p  b_outp 0   b_nsp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xb_nsn_n  b_outn vdd b_nsn 0   sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xb_nsn_p  b_outn 0   b_nsn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xb_cnp    b_nsp b_bnp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xb_cnn    b_nsn b_bnn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xb_bnp    b_bnp vdd vcmi_b 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb_bnn    b_bnn vdd vcmi_b 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output wire load estimate
cb_wop    b_outp 0 50f
cb_won    b_outn 0 50f

.option reltol=1e-4

.control
set num_threads=1
set alive = 1
save a_outp a_outn b_outp b_outn
tran 0.1n 500n
let vd_a = v(a_outp) - v(a_outn)
let vd_b = v(b_outp) - v(b_outn)
let t = time

* ------------------------------------------------------------------------------
* Settling time of each step
* ------------------------------------------------------------------------------

* The band is 0.2 mV around the value 0.5 ns before the phase ends, and the
* time is counted from the rising edge of the amplify phase.
let worst_q2 = 0
let worst_q1 = 0
compose starts values 351e-9 451e-9 301e-9 401e-9
compose stops values 399.5e-9 499.5e-9 349.5e-9 449.5e-9
let n = 0
foreach name q2_rise q2_fall q1_rise q1_fall
  let start = starts[n]
  let stop = stops[n]
  if n < 2
    let vd = vd_a
  else
    let vd = vd_b
  end
  meas tran v_start_{$name} find vd at=$&start
  meas tran v_final_{$name} find vd at=$&stop
  let step = v_final_{$name} - v_start_{$name}
  echo "step_{$name}_v = $&step"
  let err = abs(vd - v_final_{$name})
  let k = 0
  let t_last = start
  while k < length(t)
    if t[k] > start and t[k] < stop and err[k] > 0.2m
      let t_last = t[k]
    end
    let k = k + 1
  end
  let settle = (t_last - start)*1e9
  echo "settle_{$name}_ns = $&settle"
  if abs(step) < 1.5
    set alive = 0
    echo "step {$name} under 1.5 V"
  end
  if n < 2 and settle > worst_q2
    let worst_q2 = settle
  end
  if n >= 2 and settle > worst_q1
    let worst_q1 = settle
  end
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $alive = 1
  echo "settle_q2_ns = $&worst_q2"
  echo "settle_q1_ns = $&worst_q1"
else
  echo "no settling figure: an output step is under 1.5 V"
end
.endc

.end
