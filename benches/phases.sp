phases: kit-cell phase generator timing
* ------------------------------------------------------------------------------
* phases.sp    Edges of the phase generator
* ------------------------------------------------------------------------------
* The logic alone, loaded with about the gate capacitance of its blocks.
* RESETB is released at 50 ns and the synchroniser lets the first conversion
* start at the CK rise at 110 ns. Conversion 1 starts at the CK rise at
* 210 ns; all edges are read at VDD/2.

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

.tran 0.1n 320n

.control
set num_threads=1
run
let half = v(high)[0] / 2
meas tran q1_rise when v(q1)=$&half rise=1 td=209n
meas tran q1_fall when v(q1)=$&half fall=1 td=209n
meas tran q1p_fall when v(q1p)=$&half fall=1 td=209n
meas tran q2_rise when v(q2)=$&half rise=1 td=255n
meas tran q2_fall when v(q2)=$&half fall=1 td=209n
meas tran q2p_fall when v(q2p)=$&half fall=1 td=209n
meas tran q3_fall when v(q3)=$&half fall=1 td=209n
meas tran q3p_fall when v(q3p)=$&half fall=1 td=209n
meas tran q4_rise when v(q4)=$&half rise=1 td=209n
meas tran q4_fall when v(q4)=$&half fall=1 td=209n
meas tran lat1_rise when v(lat1)=$&half rise=1 td=255n
meas tran lat2_rise when v(lat2)=$&half rise=1 td=209n
meas tran qz_rise when v(qz)=$&half rise=1 td=209n
meas tran qz_fall when v(qz)=$&half fall=1 td=209n
meas tran lat2_gap_max max v(lat2) from=255n to=268n
meas tran q2f_fall when v(q2f)=$&half fall=1 td=209n
meas tran q1_back_rise when v(xlogic.q1_back)=$&half rise=1 td=209n
meas tran ck_late_n_fall when v(xlogic.ck_late_n)=$&half fall=1 td=209n
let no_overlap_ns    = (q1_rise - q2_fall) * 1e9
let no_overlap_2_ns  = (q2_rise - q1_fall) * 1e9
let q3_after_q3p_ns  = (q3_fall - q3p_fall) * 1e9
let q4_after_q3_ns   = (q4_rise - q3_fall) * 1e9
let q4_after_lat1_ns = (q4_fall - lat1_rise) * 1e9
let q2_after_q4_ns   = (q2_rise - q4_fall) * 1e9
let q2_after_q2p_ns  = (q2_fall - q2p_fall) * 1e9
let lat2_after_q2p_ns = (lat2_rise - q2p_fall) * 1e9
let qz_before_q1_ns  = (q1_rise - qz_fall) * 1e9
let qz_after_q2_ns   = (qz_rise - q2_fall) * 1e9
let q2f_before_q1_ns = (q1_rise - q2f_fall) * 1e9
let q4_gate_gap_ns   = (q1_back_rise - ck_late_n_fall) * 1e9
echo "no_overlap_ns = $&no_overlap_ns"
echo "no_overlap_2_ns = $&no_overlap_2_ns"
echo "q3_after_q3p_ns = $&q3_after_q3p_ns"
echo "q4_after_q3_ns = $&q4_after_q3_ns"
echo "q4_after_lat1_ns = $&q4_after_lat1_ns"
echo "q2_after_q4_ns = $&q2_after_q4_ns"
echo "q2_after_q2p_ns = $&q2_after_q2p_ns"
echo "lat2_after_q2p_ns = $&lat2_after_q2p_ns"
echo "qz_before_q1_ns = $&qz_before_q1_ns"
echo "qz_after_q2_ns = $&qz_after_q2_ns"
echo "q2f_before_q1_ns = $&q2f_before_q1_ns"
echo "q4_gate_gap_ns = $&q4_gate_gap_ns"

* Stage 1 samples before it first amplifies: after the release at 50 ns the
* first Q3 falls before the first Q2 rises. The first Q1 must also start one
* non-overlap gap after the CK rise at 110 ns, as in run, and keep the gaps
* of Q2F and of the Q4 gate.
meas tran q3_first_fall when v(q3)=$&half fall=1 td=50n
meas tran q2_first_rise when v(q2)=$&half rise=1 td=50n
meas tran q1_first_rise when v(q1)=$&half rise=1 td=50n
meas tran q2f_first_fall when v(q2f)=$&half fall=1 td=50n
meas tran q1_back_first_rise when v(xlogic.q1_back)=$&half rise=1 td=50n
meas tran ck_late_n_first_fall when v(xlogic.ck_late_n)=$&half fall=1 td=105n
let first_q2_after_q3_ns = (q2_first_rise - q3_first_fall) * 1e9
let first_q1_after_ck_ns = (q1_first_rise - 110e-9) * 1e9
let first_q2f_before_q1_ns = (q1_first_rise - q2f_first_fall) * 1e9
let first_q4_gate_gap_ns = (q1_back_first_rise - ck_late_n_first_fall) * 1e9
echo "first_q2_after_q3_ns = $&first_q2_after_q3_ns"
echo "first_q1_after_ck_ns = $&first_q1_after_ck_ns"
echo "first_q2f_before_q1_ns = $&first_q2f_before_q1_ns"
echo "first_q4_gate_gap_ns = $&first_q4_gate_gap_ns"

* smallest gap between edges that must not cross
let min_gap_ns = no_overlap_ns
foreach gap no_overlap_2_ns q3_after_q3p_ns q4_after_q3_ns q4_after_lat1_ns q2_after_q4_ns q2_after_q2p_ns lat2_after_q2p_ns qz_before_q1_ns qz_after_q2_ns q2f_before_q1_ns q4_gate_gap_ns first_q2f_before_q1_ns first_q4_gate_gap_ns
  if $gap < min_gap_ns
    let min_gap_ns = $gap
  end
end
echo "min_gap_ns = $&min_gap_ns"

* LAT2 must stay low through the Q1 to Q2 change
echo "lat2_in_q2_start_v = $&lat2_gap_max"

.endc
.end
