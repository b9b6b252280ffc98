threshold: comparator thresholds searched in the design's own cells
* ------------------------------------------------------------------------------
* threshold.sp    Comparator thresholds by successive approximation
* ------------------------------------------------------------------------------
* Run by arete/threshold_bench.py, which writes phases.inc, the driver inputs
* of this corner from benches/phase_edges.csv.

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

* Device bypass takes 18 to 40% off the CPU time and moved no threshold by more
* than one 1 mV step against gear without it (tt, ss_cold). Trapezoidal steps
* are not used: they moved one comparator's threshold by 13 mV against gear at
* reltol 1e-3 and 1e-4 (ss_cold, mismatch seed 3).
.option reltol=1e-3 method=gear bypass=1 klu

.include ../spice/stage1.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda  vdda   0 {vdd}
vddd  vddd   0 {vdd}
vrefp refp_s 0 1.3
vrefn refn_s 0 0.5
vcm   vcm_s  0 0.9
rrefp refp_s vrefp  50
rrefn refn_s vrefn  50
rcm   vcm_s  vcm    50

.nodeset v(xbias.vbn)=0.75

* ------------------------------------------------------------------------------
* Front end without its opamp and phase generator
* ------------------------------------------------------------------------------

* The bench drives RESP/RESN, the stage-2 input, through 300 ohm in place of
* the opamp, so that both sub-ADCs are searched in the same conversions.
* The blocks come in the order of benches/threshold_network.sp and ahead of
* every kit cell, so that a mismatch seed gives both decks the same draws.
xbias    vcm vcmi ib_opamp ib_c1h ib_c1l ib_c2h ib_c2l vdda 0 bias

xstage1  inp inn resp resn opip opin vcm vcmi vrefp vrefn y1hp y1hn y1lp y1ln
+ q2 q2b q2f q2fb q3 q3b q3p q4 q4b e1p e1pb e1z e1zb e1m e1mb vdda 0 stage1

xmdac    resp resn opip opin vcm vcmi vrefp vrefn y2hp y2hn y2lp y2ln
+ q1 q1b q1p q2 q2b q2p qz e2p e2pb e2z e2zb e2m e2mb vdda 0 mdac

* sub-ADC1 preamp inputs crossed, as in the top level
xc1h     y1hn y1hp lat1 d1h d1hb ib_c1h vdda 0 comparator
xc1l     y1ln y1lp lat1 d1l d1lb ib_c1l vdda 0 comparator
xc2h     y2hp y2hn lat2 d2h d2hb ib_c2h vdda 0 comparator
xc2l     y2lp y2ln lat2 d2l d2lb ib_c2l vdda 0 comparator

* reference decoupling of the top level
xcrp     vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcrn     vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xccm     vcm   0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcvd     vdda  0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------

* The phase generator's own output cells, each driven by 100 ps edges placed
* so that, into the phases bench's load, it switches when the generator's cell
* does at this corner (phases.inc). Each phase then leaves its own cell into
* the real load.
.include phases.inc

xq1      q1_int     0 0 vddd vddd q1   sky130_fd_sc_hd__buf_4
xq1b     q1_int     0 0 vddd vddd q1b  sky130_fd_sc_hd__inv_4
xq1p     q1_raw     0 0 vddd vddd q1p  sky130_fd_sc_hd__buf_2
xq2      q2_int     0 0 vddd vddd q2   sky130_fd_sc_hd__buf_4
xq2b     q2_int     0 0 vddd vddd q2b  sky130_fd_sc_hd__inv_4
xq2p     q2p_int    0 0 vddd vddd q2p  sky130_fd_sc_hd__buf_4
xq2f     q2f_int    0 0 vddd vddd q2f  sky130_fd_sc_hd__buf_4
xq2fb    q2f_int    0 0 vddd vddd q2fb sky130_fd_sc_hd__inv_4
xq3      q3_int     0 0 vddd vddd q3   sky130_fd_sc_hd__buf_2
xq3b     q3_int     0 0 vddd vddd q3b  sky130_fd_sc_hd__inv_2
xq3p     q3p_int    0 0 vddd vddd q3p  sky130_fd_sc_hd__buf_8
xq4      q4_int     0 0 vddd vddd q4   sky130_fd_sc_hd__buf_4
xq4b     q4_int     0 0 vddd vddd q4b  sky130_fd_sc_hd__inv_4
xqz      gap_int    0 0 vddd vddd qz   sky130_fd_sc_hd__buf_2
xrst     run        0 0 vddd vddd rst  sky130_fd_sc_hd__inv_2
xlat1    divide rst 0 0 vddd vddd lat1 sky130_fd_sc_hd__nor2_2
xlat2    lat2_int chain_ck_1 divide 0 0 vddd vddd lat2 sky130_fd_sc_hd__and3_2

* stage decoders, as in rtl/control.sv
xe1pb    q2 d1h           0 0 vddd vddd e1pb sky130_fd_sc_hd__nand2_1
xe1mb    q2 d1lb          0 0 vddd vddd e1mb sky130_fd_sc_hd__nand2_1
xe1zb    q2 d1l d1hb rst  0 0 vddd vddd e1zb sky130_fd_sc_hd__a31oi_1
xe1p     e1pb             0 0 vddd vddd e1p  sky130_fd_sc_hd__inv_2
xe1m     e1mb             0 0 vddd vddd e1m  sky130_fd_sc_hd__inv_2
xe1z     e1zb             0 0 vddd vddd e1z  sky130_fd_sc_hd__inv_2
xe2pb    q1 d2h           0 0 vddd vddd e2pb sky130_fd_sc_hd__nand2_1
xe2mb    q1 d2lb          0 0 vddd vddd e2mb sky130_fd_sc_hd__nand2_1
xe2zb    q1 d2l d2hb rst  0 0 vddd vddd e2zb sky130_fd_sc_hd__a31oi_1
xe2p     e2pb             0 0 vddd vddd e2p  sky130_fd_sc_hd__inv_2
xe2m     e2mb             0 0 vddd vddd e2m  sky130_fd_sc_hd__inv_2
xe2z     e2zb             0 0 vddd vddd e2z  sky130_fd_sc_hd__inv_2

* code buffers, the rest of the comparators' load
xd1_1    d1h              0 0 vddd vddd d1_1 sky130_fd_sc_hd__buf_1
xd1_0    d1l              0 0 vddd vddd d1_0 sky130_fd_sc_hd__buf_1
xd2_1    d2h              0 0 vddd vddd d2_1 sky130_fd_sc_hd__buf_1
xd2_0    d2l              0 0 vddd vddd d2_0 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------

* The control block sets LEVEL1 (INP - INN) and LEVEL2 (RESP - RESN) between
* conversions. Each reaches its node through 1 ns of RC, so the steps carry no
* discontinuity into the transient.
vlevel1 level1_s 0 0.2
vlevel2 level2_s 0 0.2
rlevel1 level1_s level1 1k
rlevel2 level2_s level2 1k
clevel1 level1 0 1p
clevel2 level2 0 1p
vicm    icm 0 0.9

einp  inp_s  icm level1 0  0.5
einn  inn_s  icm level1 0 -0.5
rinp  inp_s  inp  50
rinn  inn_s  inn  50

eresp resp_s icm level2 0  0.5
eresn resn_s icm level2 0 -0.5
rresp resp_s resp 300
rresn resn_s resn 300

* ------------------------------------------------------------------------------
* Search, decision check and figures
* ------------------------------------------------------------------------------

* Conversion k starts at T(k) = 110 ns + k * 100 ns. Sub-ADC1 latches near
* T(k) + 50 ns and sub-ADC2 at T(k + 1); each holds its decision to its next
* latch. The transient stops at T(k) + 58 ns to read D1 of conversion k and
* set the input of k + 1, and at T(k + 1) + 6 ns to read D2 of conversion k
* and set the stage-2 input of k + 1.
*
* Each sub-ADC searches its +Vref/4 comparator on even conversions and its
* -Vref/4 comparator on odd ones, 8 decisions each in a window of +/-128 mV
* about the nominal threshold. The steps halve from 64 mV to 0.5 mV, so the
* result sits mid-way in a 1 mV interval that holds the threshold.
* Conversions 16 to 19 check each comparator's decision 50 mV below (16, 17)
* and above (18, 19) the threshold found.

.control
set num_threads=1
save v(d1h) v(d1hb) v(d1l) v(d1lb) v(d2h) v(d2hb) v(d2l) v(d2lb) v(vdda)

let nominal    = vector(4)
let offset     = vector(4)
let checked    = vector(4)
let nominal[0] = 0.2
let nominal[1] = -0.2
let nominal[2] = 0.2
let nominal[3] = -0.2
let offset     = 0 * offset
let checked    = 0 * checked
let failed     = 0
let half_window = 0.128
let decisions   = 8
let searches    = 2 * decisions
let last        = searches + 3

* first stop: D1 of conversion 0
let stop_time = 168e-9
stop when time gt $&stop_time
tran 1n 2120n

let k = 0
while k le last

  * sub-ADC1, conversion k
  let which = k % 2
  let n = length(v(d1h))
  let reached = time[n - 1]
  if reached lt stop_time | reached gt stop_time + 2e-9
    echo "conversion $&k: transient stopped at $&reached, not at the sub-ADC1 read"
    let failed = 1
  end
  if which = 0
    let d  = v(d1h)[n - 1]
    let db = v(d1hb)[n - 1]
  else
    let d  = v(d1l)[n - 1]
    let db = v(d1lb)[n - 1]
  end
  let vs = v(vdda)[n - 1]
  if abs(d - db) lt 0.8 * vs
    echo "conversion $&k: sub-ADC1 decision incomplete"
    let failed = 1
  end
  let high = d gt db
  if k lt searches
    let step = half_window / 2 ^ (floor(k / 2) + 1)
    if high
      let offset[which] = offset[which] - step
    else
      let offset[which] = offset[which] + step
    end
  else
    if k lt searches + 2
      if high
        echo "conversion $&k: sub-ADC1 decided high 50 mV below its threshold"
        let failed = 1
      end
    else
      if high = 0
        echo "conversion $&k: sub-ADC1 decided low 50 mV above its threshold"
        let failed = 1
      end
    end
    let checked[which] = checked[which] + 1
  end

  * input of conversion k + 1
  let next = k + 1
  let which = next % 2
  let level = nominal[which] + offset[which]
  if next ge searches
    if next lt searches + 2
      let level = level - 0.05
    else
      let level = level + 0.05
    end
  end
  alter vlevel1 dc = $&level

  let stop_time = 110e-9 + next * 100e-9 + 6e-9
  delete all
  stop when time gt $&stop_time
  resume

  * sub-ADC2, conversion k
  let which = k % 2
  let n = length(v(d2h))
  let reached = time[n - 1]
  if reached lt stop_time | reached gt stop_time + 2e-9
    echo "conversion $&k: transient stopped at $&reached, not at the sub-ADC2 read"
    let failed = 1
  end
  if which = 0
    let d  = v(d2h)[n - 1]
    let db = v(d2hb)[n - 1]
  else
    let d  = v(d2l)[n - 1]
    let db = v(d2lb)[n - 1]
  end
  let vs = v(vdda)[n - 1]
  if abs(d - db) lt 0.8 * vs
    echo "conversion $&k: sub-ADC2 decision incomplete"
    let failed = 1
  end
  let high = d gt db
  if k lt searches
    let step = half_window / 2 ^ (floor(k / 2) + 1)
    if high
      let offset[which + 2] = offset[which + 2] - step
    else
      let offset[which + 2] = offset[which + 2] + step
    end
  else
    if k lt searches + 2
      if high
        echo "conversion $&k: sub-ADC2 decided high 50 mV below its threshold"
        let failed = 1
      end
    else
      if high = 0
        echo "conversion $&k: sub-ADC2 decided low 50 mV above its threshold"
        let failed = 1
      end
    end
    let checked[which + 2] = checked[which + 2] + 1
  end

  * stage-2 input of conversion k + 1
  let which = next % 2
  let level = nominal[which + 2] + offset[which + 2]
  if next ge searches
    if next lt searches + 2
      let level = level - 0.05
    else
      let level = level + 0.05
    end
  end
  alter vlevel2 dc = $&level

  let stop_time = 110e-9 + next * 100e-9 + 58e-9
  delete all
  if k lt last
    stop when time gt $&stop_time
  end
  resume
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A search that ended at a window edge found no threshold.
let worst = 0
let index = 0
while index lt 4
  if abs(offset[index]) gt half_window - 0.001
    echo "search $&index ended at the window edge: no threshold"
    let failed = 1
  end
  if checked[index] ne 2
    echo "search $&index: decision check incomplete"
    let failed = 1
  end
  if abs(offset[index]) gt worst
    let worst = abs(offset[index])
  end
  let index = index + 1
end

if failed = 0
  let threshold_1h_mv = 1000 * (nominal[0] + offset[0])
  let threshold_1l_mv = 1000 * (nominal[1] + offset[1])
  let threshold_2h_mv = 1000 * (nominal[2] + offset[2])
  let threshold_2l_mv = 1000 * (nominal[3] + offset[3])
  let error_1h_mv = 1000 * abs(offset[0])
  let error_1l_mv = 1000 * abs(offset[1])
  let error_2h_mv = 1000 * abs(offset[2])
  let error_2l_mv = 1000 * abs(offset[3])
  let error_mv = 1000 * worst
  echo "threshold_1h_mv = $&threshold_1h_mv"
  echo "threshold_1l_mv = $&threshold_1l_mv"
  echo "threshold_2h_mv = $&threshold_2h_mv"
  echo "threshold_2l_mv = $&threshold_2l_mv"
  echo "error_1h_mv = $&error_1h_mv"
  echo "error_1l_mv = $&error_1l_mv"
  echo "error_2h_mv = $&error_2h_mv"
  echo "error_2l_mv = $&error_2l_mv"
  echo "error_mv = $&error_mv"
end

* cost of the run, for the log
rusage time
rusage tranpoints
rusage accept
rusage rejected
rusage traniter
rusage loadtime
.endc

.end
