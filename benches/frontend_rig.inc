* ------------------------------------------------------------------------------
* frontend_rig.inc    Supplies, clock, references and load of the front end
* ------------------------------------------------------------------------------
* The deck that includes this defines the input sources inp_s and inn_s.
* CK rises at 10 ns + k * 50 ns and RESETB is released at 100 ns, so
* conversion k starts at 110 ns + k * 100 ns.

.include ../spice/frontend.spice

.param tedge = 100p

vdda  vdda   0 {vdd}
vddd  vddd   0 {vdd}
vrefp refp_s 0 1.3
vrefn refn_s 0 0.5
vcm   vcm_s  0 0.9
rrefp refp_s vrefp  50
rrefn refn_s vrefn  50
rcm   vcm_s  vcm    50
rinp  inp_s  inp    50
rinn  inn_s  inn    50

vck   ck_s   0 pulse(0 {vdd} 10n {tedge} {tedge} {25n - tedge} 50n)
vrst  rst_s  0 pwl(0 0 100n 0 {100n + tedge} {vdd})
rck   ck_s   ck     50
rrst  rst_s  resetb 50

* The constant-gm bias has a second, dead operating point; the start-up bench
* covers leaving it, so the record starts from the running state.
.nodeset v(xdut.xbias.vbn)=0.75

xdut inp inn vrefp vrefn vcm ck resetb d1_1 d1_0 d2_1 d2_0 resp resn q1 q1p vdda vddd 0 frontend
xload resp resn q1 q1p vcm vdda 0 nextload

* ------------------------------------------------------------------------------
* Next stage: 0.5 pF a side sampled on Q1, bottom plate on Q1P
* ------------------------------------------------------------------------------
* Out of Q1 the top plate is held at VCM, so each Q1 starts with the full
* charge step of a real next stage.
.subckt nextload inp inn q1 q1p vcm vdda vss
xsp  top_p inp  q1  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsn  top_n inn  q1  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcp  bot_p top_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn  bot_n top_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xbp  bot_p q1p  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn  bot_n q1p  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrp  top_p q1b  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrn  top_n q1b  vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinv q1 vss vss vdda vdda q1b sky130_fd_sc_hd__inv_1
.ends nextload
