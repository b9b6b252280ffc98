corners: whole front end, 8 recorded conversions at 43.75 MHz
* ------------------------------------------------------------------------------
* corners.sp    Whole front end, short coherent record
* ------------------------------------------------------------------------------
* 35 input cycles in 8 conversions, recorded from the first after the
* release. Its output common mode shows the reset state.

.param fin   = 43.75meg
.param phase = 125.55
.param swing = 0.4

vinp inp_s 0 sin(0.9 {swing} {fin} 0 0 {phase})
vinn inn_s 0 sin(0.9 {-swing} {fin} 0 0 {phase})

.include frontend_rig.inc

.option reltol=1e-3 method=gear klu
.tran 0.5n 970n

.control
set num_threads=1
run
meas tran idda avg i(vdda) from=110n to=910n
meas tran iddd avg i(vddd) from=110n to=910n
let supply_ma = -(idda + iddd) * 1000
echo "supply_ma = $&supply_ma"
meas tran resp_first find v(resp) at=259.8n
meas tran resn_first find v(resn) at=259.8n
let cm_error_mv = abs((resp_first + resn_first) / 2 - 0.9) * 1000
echo "cm_error_mv = $&cm_error_mv"
wrdata record.txt v(d1_1) v(d1_0) v(d2_1) v(d2_0) v(resp) v(resn) v(xload.top_p) v(xload.top_n)
set filetype=binary
write nodes.raw
.endc
.end
