typ: whole front end at typical, 24 recorded conversions at 42.917 MHz
* ------------------------------------------------------------------------------
* typ.sp    Whole front end, long coherent record
* ------------------------------------------------------------------------------
* 103 input cycles in 24 conversions, so every recorded sample has its own
* phase. Every conversion from the first after the release is recorded.

.param fin   = {103 / 2.4u}
.param phase = 222.4796
.param swing = 0.4

vinp inp_s 0 sin(0.9 {swing} {fin} 0 0 {phase})
vinn inn_s 0 sin(0.9 {-swing} {fin} 0 0 {phase})

.include frontend_rig.inc

.option reltol=1e-3 method=gear klu
.tran 0.5n 2570n

.control
set num_threads=1
run
meas tran idda avg i(vdda) from=110n to=2510n
meas tran iddd avg i(vddd) from=110n to=2510n
let supply_ma = -(idda + iddd) * 1000
echo "supply_ma = $&supply_ma"
wrdata record.txt v(d1_1) v(d1_0) v(d2_1) v(d2_0) v(resp) v(resn) v(xload.top_p) v(xload.top_n)
set filetype=binary
write nodes.raw
.endc
.end
