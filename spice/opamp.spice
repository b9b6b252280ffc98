* ------------------------------------------------------------------------------
* opamp.spice    Shared folded-cascode Miller opamp with SC CMFB
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------

.subckt opamp INP INN OUTP OUTN VCM VCMI IBIAS Q1 Q1B Q2 Q2B RST RSTB VDDA VSS
xamplifier INP INN OUTP OUTN CMFB REPLICA IBIAS RST RSTB VDDA VSS opamp_amplifier
xcontrol   INP INN OUTP OUTN CMFB REPLICA VCM VCMI Q1 Q1B Q2 Q2B RST RSTB VDDA VSS opamp_control
.ends opamp

* ------------------------------------------------------------------------------
* Amplifier: bias, folded cascode, Miller output stages
* ------------------------------------------------------------------------------

.subckt opamp_amplifier INP INN OUTP OUTN CMFB REPLICA IBIAS RST RSTB VDDA VSS

* bias reference
xbias_diode  IBIAS     IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=10  l=1   m=1  as=2.9  ad=2.9  ps=20.58 pd=20.58  $ 2 uA/um like the sinks, long for mirror accuracy
xref_n       bias_p    IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=10  l=1   m=1  as=2.9  ad=2.9  ps=20.58 pd=20.58  $ 20 uA into the PMOS reference
xref_p       bias_p    bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=1  as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 1 uA/um, low overdrive for tail headroom

* cascode, replica and driver biases
xncas_src    bias_ncas bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10  l=1   m=1  as=2.9  ad=2.9  ps=20.58 pd=20.58  $ 10 uA
xncas_diode  bias_ncas bias_ncas VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.8 l=2   m=1  as=0.23 ad=0.23 ps=2.18  pd=2.18   $ weak, one Vov above the cascode for the sink
xpcas_sink   bias_pcas IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=5   l=1   m=1  as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 10 uA
xpcas_diode  bias_pcas bias_pcas VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.4 l=2   m=1  as=0.7  ad=0.7  ps=5.38  pd=5.38   $ weak, one Vov below the cascode for the source
xrep_src     REPLICA   bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=1  as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 20 uA
xrep_diode   REPLICA   REPLICA   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 m=1  as=2.9  ad=2.9  ps=20.58 pd=20.58  $ near VCMI, so the steering pair shares the input headroom
xdrv_src     bias_drive bias_p   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10  l=1   m=1  as=2.9  ad=2.9  ps=20.58 pd=20.58  $ 10 uA, 1/30 of an output load
xdrv_diode   bias_drive bias_drive VSS VSS sky130_fd_pr__nfet_01v8     w=2.5 l=0.5 m=1  as=0.73 ad=0.73 ps=5.58  pd=5.58   $ 1/30 of a driver in current, wider for its narrow-width threshold

* input pair
* Both pairs sit in their own n-well on their tail, to remove body effect and keep tail headroom at ss_cold.
xtail        tail      bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=16 as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 320 uA
xin_p        fold_p    INP       tail tail sky130_fd_pr__pfet_01v8_lvt w=15  l=0.35 m=4 as=4.35 ad=4.35 ps=30.58 pd=30.58  $ gm1 against input capacitance on the summing node
xin_n        fold_n    INN       tail tail sky130_fd_pr__pfet_01v8_lvt w=15  l=0.35 m=4 as=4.35 ad=4.35 ps=30.58 pd=30.58  $ gm1 against input capacitance on the summing node

* common-mode steering pair
* The control side dumps its share to ground and the replica side feeds the folding nodes, so a rising CMFB lowers the output.
xcm_tail     cm_tail   bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=6  as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 120 uA, 30 uA a device
xcm_ctl_p    VSS       CMFB      cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ gm_cm well under 0.65 gm1
xcm_ctl_n    VSS       CMFB      cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ gm_cm well under 0.65 gm1
xcm_ref_p    fold_p    REPLICA   cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ matches the control side
xcm_ref_n    fold_n    REPLICA   cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ matches the control side

* folded cascode
xsink_p      fold_p    IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=15   l=1  m=10 as=4.35 ad=4.35 ps=30.58 pd=30.58  $ 290 uA: input 160, steering 30, cascode 100
xsink_n      fold_n    IBIAS     VSS  VSS  sky130_fd_pr__nfet_01v8     w=15   l=1  m=10 as=4.35 ad=4.35 ps=30.58 pd=30.58  $ 290 uA: input 160, steering 30, cascode 100
xncas_p      stage1_p  gate_ncas fold_p VSS sky130_fd_pr__nfet_01v8    w=12  l=0.5 m=1  as=3.48 ad=3.48 ps=24.58 pd=24.58  $ 100 uA, short for the folding pole
xncas_n      stage1_n  gate_ncas fold_n VSS sky130_fd_pr__nfet_01v8    w=12  l=0.5 m=1  as=3.48 ad=3.48 ps=24.58 pd=24.58  $ 100 uA, short for the folding pole
xtop_p       pmid_p    bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=5  as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 100 uA
xtop_n       pmid_n    bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=5  as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 100 uA
xpcas_p      stage1_p  gate_pcas pmid_p VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=1  as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 100 uA
xpcas_n      stage1_n  gate_pcas pmid_n VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=1  as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 100 uA

* output stages
xdrive_p     OUTP      stage1_p  VSS  VSS  sky130_fd_pr__nfet_01v8     w=15  l=0.5 m=4  as=4.35 ad=4.35 ps=30.58 pd=30.58  $ gm2 for the output pole with 1.3 pF load
xdrive_n     OUTN      stage1_n  VSS  VSS  sky130_fd_pr__nfet_01v8     w=15  l=0.5 m=4  as=4.35 ad=4.35 ps=30.58 pd=30.58  $ gm2 for the output pole with 1.3 pF load
xload_p      OUTP      bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=15 as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 300 uA, sets the rising slew rate
xload_n      OUTN      bias_p    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20  l=1   m=15 as=5.8  ad=5.8  ps=40.58 pd=40.58  $ 300 uA, sets the rising slew rate

* Miller compensation
xcomp_p      stage1_p  zero_p    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1                                                 $ about 1 pF, sets GBW with gm1
xcomp_n      stage1_n  zero_n    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1                                                 $ about 1 pF, sets GBW with gm1
xnull_p      zero_p    OUTP VSS  sky130_fd_pr__res_high_po w=1.41 l=3 m=1                                                 $ moves the Miller zero into the left half plane
xnull_n      zero_n    OUTN VSS  sky130_fd_pr__res_high_po w=1.41 l=3 m=1                                                 $ moves the Miller zero into the left half plane

* first stage parked in reset
* With the CMFB held in reset the first stage has no common-mode loop and would
* rail. Its cascodes are opened and its outputs tied to a scaled driver replica,
* so the drivers carry the load current and the outputs start near VCM.
xcasn_pass   gate_ncas RSTB bias_ncas VSS sky130_fd_pr__nfet_01v8  w=1   l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ gate line only, no DC current
xcasn_off    gate_ncas RST  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ gate line only, no DC current
xcasp_pass   gate_pcas RST  bias_pcas VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ gate line only, no DC current
xcasp_off    gate_pcas RSTB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1  l=0.35 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ gate line only, no DC current
xpark_p      stage1_p  RST  bias_drive VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ carries no DC current with the cascodes open
xpark_n      stage1_n  RST  bias_drive VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ carries no DC current with the cascodes open
.ends opamp_amplifier

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB and reset
* ------------------------------------------------------------------------------

.subckt opamp_control INP INN OUTP OUTN CMFB REPLICA VCM VCMI Q1 Q1B Q2 Q2B RST RSTB VDDA VSS

* sense capacitors
xsense_p     OUTP      CMFB      sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                   $ 100 fF, large against the steering gates
xsense_n     OUTN      CMFB      sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                   $ 100 fF, large against the steering gates

* bank A: across the outputs in Q1, refreshed in Q2 and reset
xcap_ap      top_ap    bottom_ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1                                                   $ 50 fF, a third of the error each phase
xcap_an      top_an    bottom_an sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1                                                   $ 50 fF, a third of the error each phase
xout_ap_n    OUTP  Q1   top_ap VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xout_ap_p    OUTP  Q1B  top_ap VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xout_an_n    OUTN  Q1   top_an VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xout_an_p    OUTN  Q1B  top_an VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xctl_ap      CMFB  Q1   bottom_ap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xctl_an      CMFB  Q1   bottom_an VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xvcm_ap_n    VCM   Q2   top_ap VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xvcm_ap_p    VCM   Q2B  top_ap VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xvcm_an_n    VCM   Q2   top_an VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xvcm_an_p    VCM   Q2B  top_an VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xrep_ap      REPLICA Q2 bottom_ap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xrep_an      REPLICA Q2 bottom_an VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xrst_ap_n    VCM   RST  top_ap VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ refresh during reset, as the Q2 gate
xrst_ap_p    VCM   RSTB top_ap VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ refresh during reset, as the Q2 gate
xrst_an_n    VCM   RST  top_an VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ refresh during reset, as the Q2 gate
xrst_an_p    VCM   RSTB top_an VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ refresh during reset, as the Q2 gate
xrrp_ap      REPLICA RST bottom_ap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58               $ refresh during reset, as the Q2 gate
xrrp_an      REPLICA RST bottom_an VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58               $ refresh during reset, as the Q2 gate

* bank B: across the outputs in Q2, refreshed in Q1 and reset
xcap_bp      top_bp    bottom_bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1                                                   $ 50 fF, a third of the error each phase
xcap_bn      top_bn    bottom_bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1                                                   $ 50 fF, a third of the error each phase
xout_bp_n    OUTP  Q2   top_bp VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xout_bp_p    OUTP  Q2B  top_bp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xout_bn_n    OUTN  Q2   top_bn VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xout_bn_p    OUTN  Q2B  top_bn VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xctl_bp      CMFB  Q2   bottom_bp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xctl_bn      CMFB  Q2   bottom_bn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xvcm_bp_n    VCM   Q1   top_bp VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xvcm_bp_p    VCM   Q1B  top_bp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xvcm_bn_n    VCM   Q1   top_bn VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ mid-rail gate, sized at ss_cold
xvcm_bn_p    VCM   Q1B  top_bn VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ mid-rail gate, sized at ss_cold
xrep_bp      REPLICA Q1 bottom_bp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xrep_bn      REPLICA Q1 bottom_bn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ low node, NMOS alone
xrst_bp_n    VCM   RST  top_bp VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ refresh during reset, as the Q1 gate
xrst_bp_p    VCM   RSTB top_bp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ refresh during reset, as the Q1 gate
xrst_bn_n    VCM   RST  top_bn VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             $ refresh during reset, as the Q1 gate
xrst_bn_p    VCM   RSTB top_bn VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58             $ refresh during reset, as the Q1 gate
xrrp_bp      REPLICA RST bottom_bp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58               $ refresh during reset, as the Q1 gate
xrrp_bn      REPLICA RST bottom_bn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58               $ refresh during reset, as the Q1 gate

* reset hold
xhold_inp    INP   RST  VCMI VSS    sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                 $ inputs at VCMI, NMOS has ample overdrive there
xhold_inn    INN   RST  VCMI VSS    sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                 $ inputs at VCMI, NMOS has ample overdrive there
xhold_outp_n OUTP  RST  VCM  VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=1 as=2.32 ad=2.32 ps=16.58 pd=16.58           $ mid-rail gate, takes the replica mismatch of the output stage
xhold_outp_p OUTP  RSTB VCM  VDDA   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=1 as=4.64 ad=4.64 ps=32.58 pd=32.58         $ mid-rail gate, takes the replica mismatch of the output stage
xhold_outn_n OUTN  RST  VCM  VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=1 as=2.32 ad=2.32 ps=16.58 pd=16.58           $ mid-rail gate, takes the replica mismatch of the output stage
xhold_outn_p OUTN  RSTB VCM  VDDA   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 m=1 as=4.64 ad=4.64 ps=32.58 pd=32.58         $ mid-rail gate, takes the replica mismatch of the output stage
xhold_cmfb   CMFB  RST  REPLICA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                 $ control node at its replica bias
.ends opamp_control
