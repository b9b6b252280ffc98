* ------------------------------------------------------------------------------
* opamp.spice    Shared folded-cascode Miller opamp with SC CMFB
* ------------------------------------------------------------------------------

.subckt opamp INP INN OUTP OUTN SENSEP SENSEN VCM VCMI IBIAS Q1 Q1B Q2 Q2B RST RSTB VDDA VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* mirror references
xbias_diode IBIAS     IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=10  l=1   m=1 as=2.9  ad=2.9  ps=20.58 pd=20.58  $ 2 uA/um like the sinks, long for mirror accuracy
xref_n      bias_p    IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=5   l=1   m=4 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 40 uA, slews the 12 pF PMOS bias line in 0.3 us at power-up
xref_p      bias_p    bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10  l=1   m=4 as=2.9  ad=2.9  ps=20.58 pd=20.58  $ 1 uA/um, low overdrive for tail headroom

* cascode gates
xncas_src   bias_ncas bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5   l=1   m=1 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 5 uA
xncas_diode bias_ncas bias_ncas VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=3.5 m=1 as=0.14 ad=0.14 ps=1.58  pd=1.58   $ weak, puts the fold nodes near 0.33 V
xpcas_sink  bias_pcas IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.5 l=1   m=1 as=0.72 ad=0.72 ps=5.58  pd=5.58   $ 5 uA
xpcas_diode bias_pcas bias_pcas VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4   m=1 as=0.35 ad=0.35 ps=2.98  pd=2.98   $ weak, leaves the top sources 0.5 V

* driver replica, CMFB reference and reset park level
xrep_src    REPLICA   bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10  l=1   m=1 as=2.9  ad=2.9  ps=20.58 pd=20.58  $ 10 uA, 1/35 of an output load
xrep_diode  REPLICA   REPLICA   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.4 l=0.7 m=1 as=0.99 ad=0.99 ps=7.38  pd=7.38   $ 1/35 of a driver, wider for its narrow-width threshold

* ------------------------------------------------------------------------------
* Steering servo
* ------------------------------------------------------------------------------

* A 1/16 replica of one half of the first stage drives the reference gates
* of the steering pairs (servo) until its own fold node balances with its
* control gate at REPLICA. The main halves then balance with CMFB at REPLICA,
* where the SC CMFB puts the output at VCM, so tail, mirror and bias errors
* leave no output common-mode error. Every replica device is one finger of
* the main device it copies, because the kit models are binned by width.
xsv_tail  sv_tail  bias_p    VDDA     VDDA     sky130_fd_pr__pfet_01v8_lvt w=6.25  l=1    m=1 as=1.81 ad=1.81 ps=13.08 pd=13.08  $ one finger of the tail, 1/16 of a half
xsv_in    sv_fold  VCMI      sv_tail  sv_tail  sky130_fd_pr__pfet_01v8_lvt w=1.875 l=0.5  m=2 as=0.54 ad=0.54 ps=4.33  pd=4.33   $ two fingers of an input device, at the amplify input level
xsv_steer sv_steer bias_p    VDDA     VDDA     sky130_fd_pr__pfet_01v8_lvt w=5     l=1    m=1 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ one finger of the steering tail, 1/16 of a half
xsv_ctl   VSS      REPLICA   sv_steer sv_steer sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.35 m=1 as=0.36 ad=0.36 ps=3.08  pd=3.08   $ one finger of a control device
xsv_ref   sv_fold  servo     sv_steer sv_steer sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.35 m=1 as=0.36 ad=0.36 ps=3.08  pd=3.08   $ one finger of a reference device
xsv_sink  sv_fold  IBIAS     VSS      VSS      sky130_fd_pr__nfet_01v8     w=8.4   l=1    m=1 as=2.44 ad=2.44 ps=17.38 pd=17.38  $ one finger of a sink
xsv_ncas  servo    bias_ncas sv_fold  VSS      sky130_fd_pr__nfet_01v8     w=1.375 l=0.5  m=1 as=0.4  ad=0.4  ps=3.33  pd=3.33   $ one finger of a cascode
xsv_top   sv_pmid  bias_p    VDDA     VDDA     sky130_fd_pr__pfet_01v8_lvt w=7.5   l=1    m=1 as=2.17 ad=2.17 ps=15.58 pd=15.58  $ one finger of a top source
xsv_pcas  servo    bias_pcas sv_pmid  VDDA     sky130_fd_pr__pfet_01v8_lvt w=2.25  l=0.5  m=1 as=0.65 ad=0.65 ps=5.08  pd=5.08   $ one finger of a cascode
xsv_hold  servo VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=1                                                                 $ 0.5 pF, dominant pole of the servo, holds it against refresh kicks

* ------------------------------------------------------------------------------
* Input pair and steering pair
* ------------------------------------------------------------------------------

* Both pairs sit in their own n-well on their tail, to remove body effect and
* keep tail headroom at ss_cold.
xtail     tail       bias_p VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=6.25  l=1    m=32 as=1.81 ad=1.81 ps=13.08 pd=13.08  $ 200 uA, slews 0.6 pF with 100 uA a side
xin_p     fold_p     INP    tail       tail       sky130_fd_pr__pfet_01v8_lvt w=1.875 l=0.5  m=32 as=0.54 ad=0.54 ps=4.33  pd=4.33   $ gm1 for 85 MHz loop UGF, L for DC gain at ff_hot
xin_n     fold_n     INN    tail       tail       sky130_fd_pr__pfet_01v8_lvt w=1.875 l=0.5  m=32 as=0.54 ad=0.54 ps=4.33  pd=4.33   $ gm1 for 85 MHz loop UGF, L for DC gain at ff_hot

* The control side dumps its share to ground and the reference side feeds the
* folding nodes, so a rising CMFB lowers the output.
xcm_tail  steer_tail bias_p VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=5     l=1    m=32 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 160 uA, sets gm_cm near 0.25 gm1
xcm_ctl_p VSS        CMFB   steer_tail steer_tail sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.35 m=16 as=0.36 ad=0.36 ps=3.08  pd=3.08   $ weak inversion for gm_cm per uA
xcm_ctl_n VSS        CMFB   steer_tail steer_tail sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.35 m=16 as=0.36 ad=0.36 ps=3.08  pd=3.08   $ weak inversion for gm_cm per uA
xcm_ref_p fold_p     servo  steer_tail steer_tail sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.35 m=16 as=0.36 ad=0.36 ps=3.08  pd=3.08   $ matches the control side
xcm_ref_n fold_n     servo  steer_tail steer_tail sky130_fd_pr__pfet_01v8_lvt w=1.25  l=0.35 m=16 as=0.36 ad=0.36 ps=3.08  pd=3.08   $ matches the control side

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------

xsink_p fold_p   IBIAS     VSS    VSS  sky130_fd_pr__nfet_01v8     w=8.4   l=1   m=16 as=2.44 ad=2.44 ps=17.38 pd=17.38  $ about 255 uA: input 100, steering 40, cascode 115
xsink_n fold_n   IBIAS     VSS    VSS  sky130_fd_pr__nfet_01v8     w=8.4   l=1   m=16 as=2.44 ad=2.44 ps=17.38 pd=17.38  $ about 255 uA: input 100, steering 40, cascode 115
xncas_p stage1_p bias_ncas fold_p VSS  sky130_fd_pr__nfet_01v8     w=1.375 l=0.5 m=16 as=0.4  ad=0.4  ps=3.33  pd=3.33   $ short for the folding pole
xncas_n stage1_n bias_ncas fold_n VSS  sky130_fd_pr__nfet_01v8     w=1.375 l=0.5 m=16 as=0.4  ad=0.4  ps=3.33  pd=3.33   $ short for the folding pole
xtop_p  pmid_p   bias_p    VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5   l=1   m=16 as=2.17 ad=2.17 ps=15.58 pd=15.58  $ 120 uA, above the slew current so the cascode never cuts off
xtop_n  pmid_n   bias_p    VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5   l=1   m=16 as=2.17 ad=2.17 ps=15.58 pd=15.58  $ 120 uA, above the slew current so the cascode never cuts off
xpcas_p stage1_p bias_pcas pmid_p VDDA sky130_fd_pr__pfet_01v8_lvt w=2.25  l=0.5 m=16 as=0.65 ad=0.65 ps=5.08  pd=5.08   $ short, stage-1 node capacitance
xpcas_n stage1_n bias_pcas pmid_n VDDA sky130_fd_pr__pfet_01v8_lvt w=2.25  l=0.5 m=16 as=0.65 ad=0.65 ps=5.08  pd=5.08   $ short, stage-1 node capacitance

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------

xdrive_p OUTP stage1_p VSS  VSS  sky130_fd_pr__nfet_01v8     w=19.6 l=0.7 m=5  as=5.68  ad=5.68  ps=39.78 pd=39.78  $ gm2 for the output pole, L for DC gain at ff_hot
xdrive_n OUTN stage1_n VSS  VSS  sky130_fd_pr__nfet_01v8     w=19.6 l=0.7 m=5  as=5.68  ad=5.68  ps=39.78 pd=39.78  $ gm2 for the output pole, L for DC gain at ff_hot
xload_p  OUTP bias_p   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=42   l=2   m=20 as=12.18 ad=12.18 ps=84.58 pd=84.58  $ 355 uA so the rising edge outruns the first-stage slew
xload_n  OUTN bias_p   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=42   l=2   m=20 as=12.18 ad=12.18 ps=84.58 pd=84.58  $ 355 uA so the rising edge outruns the first-stage slew

* Miller compensation
xcomp_p  stage1_p zero_p sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 m=1                                               $ 0.6 pF, sets GBW with gm1
xcomp_n  stage1_n zero_n sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 m=1                                               $ 0.6 pF, sets GBW with gm1
xnull_p  zero_p OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3 m=1                                                   $ moves the Miller zero into the left half plane
xnull_n  zero_n OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3 m=1                                                   $ moves the Miller zero into the left half plane

* ------------------------------------------------------------------------------
* First stage parked in reset
* ------------------------------------------------------------------------------

* With the CMFB held in reset the first stage has no common-mode loop. Its
* outputs are tied to the driver replica, so the drivers carry about the load
* current and the outputs start near VCM. The servo keeps the halves balanced,
* so the park switches carry only a few uA.
xpark_p stage1_p RST REPLICA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ few uA of imbalance
xpark_n stage1_n RST REPLICA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ few uA of imbalance

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------

* sense capacitors
xsense_p  SENSEP CMFB      sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                    $ 100 fF, large against the steering gates
xsense_n  SENSEN CMFB      sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                    $ 100 fF, large against the steering gates

* Each bank equals the sense capacitance, so half of the error is removed each
* phase. Switches on the CMFB node are of minimum width and 0.5 um long,
* because their junction and subthreshold leakage at 85 C moves the node.

* bank A, across the outputs in Q1, refreshed in Q2 and reset
xcap_ap   top_ap bottom_ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                    $ 100 fF, half of the error each phase
xcap_an   top_an bottom_an sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                    $ 100 fF, half of the error each phase
xout_ap_n SENSEP  Q1   top_ap    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xout_ap_p SENSEP  Q1B  top_ap    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xout_an_n SENSEN  Q1   top_an    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xout_an_p SENSEN  Q1B  top_an    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xctl_ap   CMFB    Q1   bottom_ap VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum junction, long against leakage
xctl_an   CMFB    Q1   bottom_an VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum junction, long against leakage
xvcm_ap_n VCM     Q2   top_ap    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xvcm_ap_p VCM     Q2B  top_ap    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xvcm_an_n VCM     Q2   top_an    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xvcm_an_p VCM     Q2B  top_an    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xrep_ap   REPLICA Q2   bottom_ap VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ low node, NMOS alone, minimum junction
xrep_an   REPLICA Q2   bottom_an VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ low node, NMOS alone, minimum junction
xrst_ap_n VCM     RST  top_ap    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ refresh during reset, as the Q2 gate
xrst_ap_p VCM     RSTB top_ap    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ refresh during reset, as the Q2 gate
xrst_an_n VCM     RST  top_an    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ refresh during reset, as the Q2 gate
xrst_an_p VCM     RSTB top_an    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ refresh during reset, as the Q2 gate
xrrp_ap   REPLICA RST  bottom_ap VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ refresh during reset, as the Q2 gate
xrrp_an   REPLICA RST  bottom_an VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ refresh during reset, as the Q2 gate

* bank B, across the outputs in Q2, refreshed in Q1 and reset
xcap_bp   top_bp bottom_bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                    $ 100 fF, half of the error each phase
xcap_bn   top_bn bottom_bn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                    $ 100 fF, half of the error each phase
xout_bp_n SENSEP  Q2   top_bp    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xout_bp_p SENSEP  Q2B  top_bp    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xout_bn_n SENSEN  Q2   top_bn    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xout_bn_p SENSEN  Q2B  top_bn    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xctl_bp   CMFB    Q2   bottom_bp VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum junction, long against leakage
xctl_bn   CMFB    Q2   bottom_bn VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum junction, long against leakage
xvcm_bp_n VCM     Q1   top_bp    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xvcm_bp_p VCM     Q1B  top_bp    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xvcm_bn_n VCM     Q1   top_bn    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mid-rail gate, sized at ss_cold
xvcm_bn_p VCM     Q1B  top_bn    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ mid-rail gate, sized at ss_cold
xrep_bp   REPLICA Q1   bottom_bp VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ low node, NMOS alone, minimum junction
xrep_bn   REPLICA Q1   bottom_bn VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ low node, NMOS alone, minimum junction
xrst_bp_n VCM     RST  top_bp    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ refresh during reset, as the Q1 gate
xrst_bp_p VCM     RSTB top_bp    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ refresh during reset, as the Q1 gate
xrst_bn_n VCM     RST  top_bn    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ refresh during reset, as the Q1 gate
xrst_bn_p VCM     RSTB top_bn    VDDA sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ refresh during reset, as the Q1 gate
xrrp_bp   REPLICA RST  bottom_bp VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ refresh during reset, as the Q1 gate
xrrp_bn   REPLICA RST  bottom_bn VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ refresh during reset, as the Q1 gate

* ------------------------------------------------------------------------------
* Reset hold
* ------------------------------------------------------------------------------

xhold_inp    INP  RST  VCMI    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  m=1 as=0.58 ad=0.58 ps=4.58  pd=4.58   $ inputs at VCMI, long against leakage off the summing node
xhold_inn    INN  RST  VCMI    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  m=1 as=0.58 ad=0.58 ps=4.58  pd=4.58   $ inputs at VCMI, long against leakage off the summing node
xhold_outp_n OUTP RST  VCM     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.35 m=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ mid-rail gate, takes the replica mismatch of the output stage
xhold_outp_p OUTP RSTB VCM     VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 m=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ mid-rail gate, takes the replica mismatch of the output stage
xhold_outn_n OUTN RST  VCM     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.35 m=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ mid-rail gate, takes the replica mismatch of the output stage
xhold_outn_p OUTN RSTB VCM     VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 m=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ mid-rail gate, takes the replica mismatch of the output stage
xhold_cmfb   CMFB RST  REPLICA VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  m=1 as=0.12 ad=0.12 ps=1.42  pd=1.42   $ control node at its replica bias, minimum junction

.ends opamp
