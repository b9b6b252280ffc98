* ------------------------------------------------------------------------------
* residue.inc    Whole front end at DC levels, for the model fit
* ------------------------------------------------------------------------------
* The deck that includes this defines inp_s and inn_s, one level a conversion.

.include ../frontend_rig.inc

.option reltol=1e-3 method=gear klu
.tran 0.5n 1012n

.control
set num_threads=1
save d1_1 d1_0 d2_1 d2_0 resp resn q1 xdut.q2 xload.top_p xload.top_n
run
wrdata residue.txt v(d1_1) v(d1_0) v(d2_1) v(d2_0) v(resp) v(resn) v(q1) v(xdut.q2) v(xload.top_p) v(xload.top_n)
.endc
