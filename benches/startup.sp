startup: bias start-up after a 100 ns and a 100 us supply ramp
* ------------------------------------------------------------------------------
* startup.sp    Bias start-up at both supply ramps
* ------------------------------------------------------------------------------
* Two copies of the bias block, each on its own ramped supply and loaded with
* its consumers' diodes. The figure is the later of the two settling times,
* counted from the end of each ramp to the last crossing of a 2% band.

.param design = 20u

vfast vfast 0 pwl(0 0 100n {vdd})
vslow vslow 0 pwl(0 0 100u {vdd})
vcm   vcm   0 0.9

xfast vcm vcmi_f io_f ic1_f ic2_f ic3_f ic4_f vfast 0 bias
xslow vcm vcmi_s io_s ic1_s ic2_s ic3_s ic4_s vslow 0 bias

.subckt loads dio ic1 ic2 ic3 ic4 vss
* consumers' input diodes, as in the opamp and the comparators
xdo1  dio dio vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdo2  dio dio vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd1   ic1 ic1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd2   ic2 ic2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3   ic3 ic3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd4   ic4 ic4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends loads

vsense_f io_f dio_f 0
vsense_s io_s dio_s 0
xlf dio_f ic1_f ic2_f ic3_f ic4_f 0 loads
xls dio_s ic1_s ic2_s ic3_s ic4_s 0 loads

.option reltol=1e-4
.tran 5n 110u

.control
set num_threads=1
save vsense_f#branch vsense_s#branch
run
meas tran fast_end find vsense_f#branch at=109u
meas tran slow_end find vsense_s#branch at=109u
let fast_out = abs(vsense_f#branch - fast_end) gt 0.02 * fast_end
let slow_out = abs(vsense_s#branch - slow_end) gt 0.02 * slow_end
let fast_us = (vecmax(time * fast_out) - 100n) * 1e6
let slow_us = (vecmax(time * slow_out) - 100u) * 1e6
let settle = vecmax(vector(2) * 0 + (fast_us gt slow_us) * fast_us + (fast_us le slow_us) * slow_us)
let settle = settle * (settle gt 0)
let fast_ua = fast_end * 1e6
let slow_ua = slow_end * 1e6
echo "fast_ua = $&fast_ua"
echo "slow_ua = $&slow_ua"
echo "settle_fast_us = $&fast_us"
echo "settle_slow_us = $&slow_us"
* no figure unless both copies reach half their design current
if fast_end gt 10u
  if slow_end gt 10u
    echo "settle_us = $&settle"
  end
end
.endc
.end
