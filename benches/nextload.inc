* ------------------------------------------------------------------------------
* nextload.inc    Next stage's sampling load for the benches
* ------------------------------------------------------------------------------
* Out of Q1 the top plate is held at VCM, so each Q1 starts with the full
* charge step of a real next stage. The sampling switch is a low-Vt
* transmission gate, because an NMOS alone cuts off above 1.2 V and its top
* plate then stops 65 mV short of RESP (corners bench, tt).
.subckt nextload inp inn q1 q1p vcm vdda vss
xspn inp  q1   top_p vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xspp inp  q1b  top_p vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsnn inn  q1   top_n vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsnp inn  q1b  top_n vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xcp  bot_p top_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn  bot_n top_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbp  bot_p q1p  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn  bot_n q1p  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrp  top_p q1b  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrn  top_n q1b  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinv q1 vss vss vdda vdda q1b sky130_fd_sc_hd__inv_1
.ends nextload
