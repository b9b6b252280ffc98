residue: stage-1 residue at 13 DC levels, each after a full-scale step of opposite sign
* ------------------------------------------------------------------------------
* residue.sp    Stage-1 residue error over the input range
* ------------------------------------------------------------------------------
* Both stages, the opamp, the comparators, the logic and the next stage's load
* run as in the whole front end. The residue is read at the end of each
* level's amplify phase, and the step from the previous stage-2 residue
* is the largest the opamp meets in use.

.include residue_input.inc
.include frontend_rig.inc

.option reltol=1e-3 method=gear klu
.tran 0.5n 2715n

.control
set num_threads=1
save d1_1 d1_0 resp resn xload.top_p xload.top_n
run
wrdata record.txt v(d1_1) v(d1_0) v(resp) v(resn) v(xload.top_p) v(xload.top_n)
.endc
.end
