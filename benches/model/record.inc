* ------------------------------------------------------------------------------
* record.inc    Whole front end on a 43.75 MHz sine, for the agreement
* ------------------------------------------------------------------------------
* The deck that includes this defines inp_s and inn_s, reltol and the
* refinement source.

.include ../frontend_rig.inc

.option method=gear klu
.tran 0.5n 1116n

.control
set num_threads=1
save d1_1 d1_0 resp resn q1 xdut.q2 xdut.q3p xload.top_p xload.top_n
run
wrdata record.txt v(d1_1) v(d1_0) v(resp) v(resn) v(q1) v(xdut.q2) v(xdut.q3p) v(xload.top_p) v(xload.top_n)
.endc
