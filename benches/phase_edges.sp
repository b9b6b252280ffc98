phase_edges: phase generator edges for the threshold bench's drivers
* ------------------------------------------------------------------------------
* phase_edges.sp    Output-cell edges of the phase generator
* ------------------------------------------------------------------------------
* The generator with the stimulus and loads of the phases bench, and beside
* it a copy of each output cell driven by a 100 ps edge into the same load.
* arete/phase_table.py places each driver edge of the threshold bench so that
* the copy's output crosses VDD/2 where the generator's does.

* The generator's delay chains gather 50 to 150 ps of integration error at
* reltol 1e-3 and a 0.1 ns step. At 1e-4 and 20 ps every output edge is within
* 7 ps of a run at 1e-5 and 10 ps (tt).
.option reltol=1e-4

vddd   vddd   0 {vdd}
vck    ck_s   0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
vrst   rst_s  0 pwl(0 0 50n 0 50.1n {vdd})
rck    ck_s   ck     50
rrst   rst_s  resetb 50
vhigh  high   0 {vdd}
vlow   low    0 0

xlogic ck resetb high low high low high low high low q1 q1b q1p q2 q2b q2p q2f q2fb q3 q3b q3p q4 q4b
+ lat1 lat2 rst rstb qz e1p e1pb e1z e1zb e1m e1mb e2p e2pb e2z e2zb e2m e2mb d11 d10 d21 d20 vddd 0 control

* gate loads of the sampler, mdac, opamp and comparators (estimates)
cq1   q1   0 100f
cq2   q2   0 100f
cq3   q3   0 40f
cq3p  q3p  0 250f
cq4   q4   0 100f
cq2p  q2p  0 100f
cq2f  q2f  0 240f
cqz   qz   0 30f
clat1 lat1 0 40f
clat2 lat2 0 40f

* ------------------------------------------------------------------------------
* Output cells on 100 ps edges
* ------------------------------------------------------------------------------

* Each input rises at 5 ns and falls at 20 ns; the other inputs of LAT1 and
* LAT2 sit at the level that lets the edge through.
vstep  step   0 pwl(0 0 4.95n 0 5.05n {vdd} 19.95n {vdd} 20.05n 0)

xcrun   step               0 0 vddd vddd crun   sky130_fd_sc_hd__inv_2
xcdiv   step low           0 0 vddd vddd cdiv   sky130_fd_sc_hd__nor2_2
xcq1p   step               0 0 vddd vddd cq1p   sky130_fd_sc_hd__buf_2
xcq1    step               0 0 vddd vddd cq1    sky130_fd_sc_hd__buf_4
xcq2    step               0 0 vddd vddd cq2    sky130_fd_sc_hd__buf_4
xcq2p   step               0 0 vddd vddd cq2p   sky130_fd_sc_hd__buf_4
xcq2f   step               0 0 vddd vddd cq2f   sky130_fd_sc_hd__buf_4
xcq3    step               0 0 vddd vddd cq3    sky130_fd_sc_hd__buf_2
xcq3p   step               0 0 vddd vddd cq3p   sky130_fd_sc_hd__buf_8
xcq4    step               0 0 vddd vddd cq4    sky130_fd_sc_hd__buf_4
xcqz    step               0 0 vddd vddd cqz    sky130_fd_sc_hd__buf_2
xclat2a step high high     0 0 vddd vddd clat2a sky130_fd_sc_hd__and3_2
xclat2b high step high     0 0 vddd vddd clat2b sky130_fd_sc_hd__and3_2

cc_div   cdiv   0 40f
cc_q1    cq1    0 100f
cc_q2    cq2    0 100f
cc_q2p   cq2p   0 100f
cc_q2f   cq2f   0 240f
cc_q3    cq3    0 40f
cc_q3p   cq3p   0 250f
cc_q4    cq4    0 100f
cc_qz    cqz    0 30f
cc_lat2a clat2a 0 40f
cc_lat2b clat2b 0 40f

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------

* Three conversions after the release of RESETB: the first, and two more to
* show that the edges repeat every 100 ns.
.control
set num_threads=1
save v(high) v(xlogic.run) v(xlogic.divide) v(xlogic.q1_raw) v(xlogic.q1_int) v(xlogic.q2_int)
+ v(xlogic.q2p_int) v(xlogic.q2f_int) v(xlogic.q3_int) v(xlogic.q3p_int) v(xlogic.q4_int)
+ v(xlogic.gap_int) v(xlogic.lat2_int) v(xlogic.chain_ck_1)
+ v(rst) v(lat1) v(q1p) v(q1) v(q2) v(q2p) v(q2f) v(q3) v(q3p) v(q4) v(qz) v(lat2)
+ v(step) v(crun) v(cdiv) v(cq1p) v(cq1) v(cq2) v(cq2p) v(cq2f) v(cq3) v(cq3p) v(cq4) v(cqz) v(clat2a) v(clat2b)
tran 20p 420n
wrdata edges.txt v(high) v(xlogic.run) v(xlogic.divide) v(xlogic.q1_raw) v(xlogic.q1_int) v(xlogic.q2_int)
+ v(xlogic.q2p_int) v(xlogic.q2f_int) v(xlogic.q3_int) v(xlogic.q3p_int) v(xlogic.q4_int)
+ v(xlogic.gap_int) v(xlogic.lat2_int) v(xlogic.chain_ck_1)
+ v(rst) v(lat1) v(q1p) v(q1) v(q2) v(q2p) v(q2f) v(q3) v(q3p) v(q4) v(qz) v(lat2)
+ v(step) v(crun) v(cdiv) v(cq1p) v(cq1) v(cq2) v(cq2p) v(cq2f) v(cq3) v(cq3p) v(cq4) v(cqz) v(clat2a) v(clat2b)
.endc
.end
