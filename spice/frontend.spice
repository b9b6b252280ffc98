* ------------------------------------------------------------------------------
* frontend.spice    Top level of the sampling front end
* ------------------------------------------------------------------------------

.subckt frontend INP INN VREFP VREFN VCM CK RESETB D1_1 D1_0 D2_1 D2_0 RESP RESN Q1 Q1P
+ VDDA VDDD VSS

* ------------------------------------------------------------------------------
* Bias and logic
* ------------------------------------------------------------------------------
xbias    VCM VCMI ib_opamp ib_c1h ib_c1l ib_c2h ib_c2l VDDA VSS bias

xcontrol CK RESETB d1h d1hb d1l d1lb d2h d2hb d2l d2lb
+ Q1 q1b Q1P q2 q2b q2p q2f q2fb q3 q3b q3p q4 q4b lat1 lat2 rst rstb qz
+ e1p e1pb e1z e1zb e1m e1mb e2p e2pb e2z e2zb e2m e2mb D1_1 D1_0 D2_1 D2_0 VDDD VSS control

* ------------------------------------------------------------------------------
* Stage 1, stage 2 and the shared opamp
* ------------------------------------------------------------------------------
xstage1  INP INN RESP RESN opip opin VCM VCMI VREFP VREFN y1hp y1hn y1lp y1ln
+ q2 q2b q2f q2fb q3 q3b q3p q4 q4b e1p e1pb e1z e1zb e1m e1mb VDDA VSS stage1

xmdac    RESP RESN opip opin VCM VCMI VREFP VREFN y2hp y2hn y2lp y2ln
+ Q1 q1b Q1P q2 q2b q2p qz e2p e2pb e2z e2zb e2m e2mb VDDA VSS mdac

xopamp   opip opin RESP RESN RESP RESN VCM VCMI ib_opamp Q1 q1b q2 q2b rst rstb VDDA VSS opamp

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* Sub-ADC1 Y nodes move against the input, so its preamp inputs are crossed.
xc1h     y1hn y1hp lat1 d1h d1hb ib_c1h VDDA VSS comparator
xc1l     y1ln y1lp lat1 d1l d1lb ib_c1l VDDA VSS comparator
xc2h     y2hp y2hn lat2 d2h d2hb ib_c2h VDDA VSS comparator
xc2l     y2lp y2ln lat2 d2l d2lb ib_c2l VDDA VSS comparator

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------
xcrp     VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40                          $ 3.2 pF, DAC kick of 0.5 pF under 15%
xcrn     VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40                          $ 3.2 pF
xccm     VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40                          $ 3.2 pF
xcvd     VDDA  VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40                          $ 3.2 pF supply decoupling

.ends frontend
