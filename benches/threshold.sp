threshold: comparator thresholds by bisection
* ------------------------------------------------------------------------------
* threshold.sp    Comparator thresholds in their sub-ADC networks
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.option reltol=1e-4

.param vcm=0.9 vcmi=0.6 vrefp=1.3 vrefn=0.5

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vbias vbias 0 {vdd}
vcm   vcm   0 {vcm}
vcmi  vcmi  0 {vcmi}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

ib1h vbias ib1h 10u
ib1l vbias ib1l 10u
ib2h vbias ib2h 10u
ib2l vbias ib2l 10u

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------

* Each phase and its complement come from their own source and buf_4, so that
* both see the same cell delay. Edges are placed at their 50% points.
.subckt phase OUT VDDD t_rise=1n t_fall=50n start=0 stop={vdd}
vsrc src 0 pulse({start} {stop} {t_rise-0.05n} 0.1n 0.1n {t_fall-t_rise-0.1n} 100n)
xbuf src 0 0 VDDD VDDD OUT sky130_fd_sc_hd__buf_4
.ends phase

xq1   q1   vddd phase t_rise=1n    t_fall=50n
xq1b  q1b  vddd phase t_rise=1n    t_fall=50n   start={vdd} stop=0
xq1p  q1p  vddd phase t_rise=1n    t_fall=49.5n
xq2   q2   vddd phase t_rise=51n   t_fall=100n
xq2b  q2b  vddd phase t_rise=51n   t_fall=100n  start={vdd} stop=0
xq3   q3   vddd phase t_rise=1n    t_fall=25.3n
xq3b  q3b  vddd phase t_rise=1n    t_fall=25.3n start={vdd} stop=0
xq3p  q3p  vddd phase t_rise=1n    t_fall=24.8n
xq4   q4   vddd phase t_rise=26n   t_fall=51n
xq4b  q4b  vddd phase t_rise=26n   t_fall=51n   start={vdd} stop=0
xlat1 lat1 vddd phase t_rise=50n   t_fall=100n
xlat2 lat2 vddd phase t_rise=99.5n t_fall=125n

* ------------------------------------------------------------------------------
* Input sources
* ------------------------------------------------------------------------------

* One conversion every 100 ns. Window Wk selects conversion k. Sub-ADC1 inputs
* step at 60 ns (Q3 low), sub-ADC2 inputs at 125 ns (Q1 high, C1a on VCM).
.subckt windows W0 W1 W2 W3 t_step=60n
v0 W0 0 pwl(0 1 {t_step} 1 {t_step+1n} 0)
v1 W1 0 pwl(0 0 {t_step} 0 {t_step+1n} 1 {t_step+100n} 1 {t_step+101n} 0)
v2 W2 0 pwl(0 0 {t_step+100n} 0 {t_step+101n} 1 {t_step+200n} 1 {t_step+201n} 0)
v3 W3 0 pwl(0 0 {t_step+200n} 0 {t_step+201n} 1)
.ends windows

* The differential level of each conversion is a DC source, changed by alter.
.subckt source OUTP OUTN SRCP SRCN W0 W1 W2 W3 level0=0 level1=0 level2=0 level3=0
va0 a0 0 {level0}
va1 a1 0 {level1}
va2 a2 0 {level2}
va3 a3 0 {level3}
bp SRCP 0 v = {vcm} + 0.5*(v(W0)*v(a0) + v(W1)*v(a1) + v(W2)*v(a2) + v(W3)*v(a3))
bn SRCN 0 v = {vcm} - 0.5*(v(W0)*v(a0) + v(W1)*v(a1) + v(W2)*v(a2) + v(W3)*v(a3))
rp SRCP OUTP 50
rn SRCN OUTN 50
.ends source

xw1 w10 w11 w12 w13 windows t_step=60n
xw2 w20 w21 w22 w23 windows t_step=125n

xs1h in1hp in1hn src1hp src1hn w10 w11 w12 w13 source level0=0.2  level1=0.2  level2=0.2  level3=0.2
xs1l in1lp in1ln src1lp src1ln w10 w11 w12 w13 source level0=-0.2 level1=-0.2 level2=-0.2 level3=-0.2
xs2h in2hp in2hn src2hp src2hn w20 w21 w22 w23 source level0=0.2  level1=0.2  level2=0.2  level3=0.2
xs2l in2lp in2ln src2lp src2ln w20 w21 w22 w23 source level0=-0.2 level1=-0.2 level2=-0.2 level3=-0.2

* ------------------------------------------------------------------------------
* Sub-ADC1 network, one side
* ------------------------------------------------------------------------------

* The input switch stands in for the bootstrapped one. Its gate follows the
* source voltage SRC plus 1.8 V while Q3 is high.
.subckt side1 IN SRC Y PLATEB VCM VCMI Q3 Q3B Q3P Q4 Q4B VDDA
bgate gate 0 v = {1/vdd}*v(Q3)*(v(SRC)+1.8)
xsin  plate_a gate IN 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xca1  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xca2  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xca3  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xca4  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xcb   Y PLATEB sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xsan  plate_a Q4  VCM 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsap  plate_a Q4B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsbn  PLATEB Q3  VCM 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsbp  PLATEB Q3B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsy   Y Q3P VCMI 0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends side1

* ------------------------------------------------------------------------------
* Sub-ADC2 network, one side
* ------------------------------------------------------------------------------

.subckt side2 IN Y PLATEB VCM VCMI Q1 Q1B Q1P Q2 Q2B VDDA
xca1  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xca2  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xca3  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xca4  Y plate_a sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xcb   Y PLATEB sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xsin  plate_a Q2  IN  0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsip  plate_a Q2B IN  VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsan  plate_a Q1  VCM 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsap  plate_a Q1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsbn  PLATEB Q2  VCM 0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsbp  PLATEB Q2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsy   Y Q1P VCMI 0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends side2

* ------------------------------------------------------------------------------
* Networks
* ------------------------------------------------------------------------------

* sub-ADC1 at +Vref/4
xn1hp in1hp src1hp y1hp b1hp vcm vcmi q3 q3b q3p q4 q4b vdda side1
xn1hn in1hn src1hn y1hn b1hn vcm vcmi q3 q3b q3p q4 q4b vdda side1
xr1hp b1hp q4b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1hn b1hn q4  vrefn 0    sky130_fd_pr__nfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sub-ADC1 at -Vref/4
xn1lp in1lp src1lp y1lp b1lp vcm vcmi q3 q3b q3p q4 q4b vdda side1
xn1ln in1ln src1ln y1ln b1ln vcm vcmi q3 q3b q3p q4 q4b vdda side1
xr1lp b1lp q4  vrefn 0    sky130_fd_pr__nfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr1ln b1ln q4b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sub-ADC2 at +Vref/4
xn2hp in2hp y2hp b2hp vcm vcmi q1 q1b q1p q2 q2b vdda side2
xn2hn in2hn y2hn b2hn vcm vcmi q1 q1b q1p q2 q2b vdda side2
xr2hp b2hp q1b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr2hn b2hn q1  vrefn 0    sky130_fd_pr__nfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sub-ADC2 at -Vref/4
xn2lp in2lp y2lp b2lp vcm vcmi q1 q1b q1p q2 q2b vdda side2
xn2ln in2ln y2ln b2ln vcm vcmi q1 q1b q1p q2 q2b vdda side2
xr2lp b2lp q1  vrefn 0    sky130_fd_pr__nfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xr2ln b2ln q1b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Comparators and decoder loads
* ------------------------------------------------------------------------------

* Sub-ADC1 preamp inputs are crossed because Y moves against the input in Q4.
xc1h y1hn y1hp lat1 d1h db1h ib1h vdda 0 comparator
xc1l y1ln y1lp lat1 d1l db1l ib1l vdda 0 comparator
xc2h y2hp y2hn lat2 d2h db2h ib2h vdda 0 comparator
xc2l y2lp y2ln lat2 d2l db2l ib2l vdda 0 comparator

xl1h  d1h  0 0 vddd vddd nc1 sky130_fd_sc_hd__inv_1
xl1hb db1h 0 0 vddd vddd nc2 sky130_fd_sc_hd__inv_1
xl1l  d1l  0 0 vddd vddd nc3 sky130_fd_sc_hd__inv_1
xl1lb db1l 0 0 vddd vddd nc4 sky130_fd_sc_hd__inv_1
xl2h  d2h  0 0 vddd vddd nc5 sky130_fd_sc_hd__inv_1
xl2hb db2h 0 0 vddd vddd nc6 sky130_fd_sc_hd__inv_1
xl2l  d2l  0 0 vddd vddd nc7 sky130_fd_sc_hd__inv_1
xl2lb db2l 0 0 vddd vddd nc8 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------

.control
set num_threads=1

* search windows, 0.3 V either side of each nominal threshold
set lo1h = -0.1
set hi1h = 0.5
set dead1h = 0
set lo1l = -0.5
set hi1l = 0.1
set dead1l = 0
set lo2h = -0.1
set hi2h = 0.5
set dead2h = 0
set lo2l = -0.5
set hi2l = 0.1
set dead2l = 0

* bisection, one conversion of each comparator per transient; seven steps
* leave a 4.7 mV interval, far inside the 80 mV limit
set step = 0
repeat 7

  let mid = ($lo1h + $hi1h)/2
  set m1h = "$&mid"
  alter v.xs1h.va0 = $m1h
  let mid = ($lo1l + $hi1l)/2
  set m1l = "$&mid"
  alter v.xs1l.va0 = $m1l
  let mid = ($lo2h + $hi2h)/2
  set m2h = "$&mid"
  alter v.xs2h.va0 = $m2h
  let mid = ($lo2l + $hi2l)/2
  set m2l = "$&mid"
  alter v.xs2l.va0 = $m2l
  tran 1n 106n
  meas tran vs find v(vdda) at=1n
  let step = $step + 1
  set step = "$&step"

  meas tran dn find v(d1h) at=56n
  meas tran dbn find v(db1h) at=56n
  meas tran ypos find v(y1hn) at=49.9n
  meas tran yneg find v(y1hp) at=49.9n
  let yd = ypos - yneg
  if dn > 0.8*vs & dbn < 0.2*vs
    set hi1h = $m1h
  else
    if dn < 0.2*vs & dbn > 0.8*vs
      set lo1h = $m1h
    else
      set dead1h = 1
    end
  end
  if $step = 1
    set xa1h = $m1h
    set ya1h = "$&yd"
  end
  if $step = 2
    set xb1h = $m1h
    set yb1h = "$&yd"
  end

  meas tran dn find v(d1l) at=56n
  meas tran dbn find v(db1l) at=56n
  meas tran ypos find v(y1ln) at=49.9n
  meas tran yneg find v(y1lp) at=49.9n
  let yd = ypos - yneg
  if dn > 0.8*vs & dbn < 0.2*vs
    set hi1l = $m1l
  else
    if dn < 0.2*vs & dbn > 0.8*vs
      set lo1l = $m1l
    else
      set dead1l = 1
    end
  end
  if $step = 1
    set xa1l = $m1l
    set ya1l = "$&yd"
  end
  if $step = 2
    set xb1l = $m1l
    set yb1l = "$&yd"
  end

  meas tran dn find v(d2h) at=105.5n
  meas tran dbn find v(db2h) at=105.5n
  meas tran ypos find v(y2hp) at=99.4n
  meas tran yneg find v(y2hn) at=99.4n
  let yd = ypos - yneg
  if dn > 0.8*vs & dbn < 0.2*vs
    set hi2h = $m2h
  else
    if dn < 0.2*vs & dbn > 0.8*vs
      set lo2h = $m2h
    else
      set dead2h = 1
    end
  end
  if $step = 1
    set xa2h = $m2h
    set ya2h = "$&yd"
  end
  if $step = 2
    set xb2h = $m2h
    set yb2h = "$&yd"
  end

  meas tran dn find v(d2l) at=105.5n
  meas tran dbn find v(db2l) at=105.5n
  meas tran ypos find v(y2lp) at=99.4n
  meas tran yneg find v(y2ln) at=99.4n
  let yd = ypos - yneg
  if dn > 0.8*vs & dbn < 0.2*vs
    set hi2l = $m2l
  else
    if dn < 0.2*vs & dbn > 0.8*vs
      set lo2l = $m2l
    else
      set dead2l = 1
    end
  end
  if $step = 1
    set xa2l = $m2l
    set ya2l = "$&yd"
  end
  if $step = 2
    set xb2l = $m2l
    set yb2l = "$&yd"
  end

  echo "step $step: $m1h $m1l $m2h $m2l"
  destroy all
end

* ------------------------------------------------------------------------------
* Decision check and timing
* ------------------------------------------------------------------------------

* Conversions at threshold -50 mV, +50 mV, then -5 mV and +5 mV at Y, the last
* two scaled by each network's own input-to-Y gain from the first two steps.

let thr = ($lo1h + $hi1h)/2
let gain = (($yb1h) - ($ya1h))/(($xb1h) - ($xa1h))
let over = 0
if abs(gain) > 0.1
  let over = 0.005/abs(gain)
else
  set dead1h = 1
end
set t1h = "$&thr"
set g1h = "$&gain"
let v = thr - 0.05
set v = "$&v"
alter v.xs1h.va0 = $v
let v = thr + 0.05
set v = "$&v"
alter v.xs1h.va1 = $v
let v = thr - over
set v = "$&v"
alter v.xs1h.va2 = $v
let v = thr + over
set v = "$&v"
alter v.xs1h.va3 = $v

let thr = ($lo1l + $hi1l)/2
let gain = (($yb1l) - ($ya1l))/(($xb1l) - ($xa1l))
let over = 0
if abs(gain) > 0.1
  let over = 0.005/abs(gain)
else
  set dead1l = 1
end
set t1l = "$&thr"
set g1l = "$&gain"
let v = thr - 0.05
set v = "$&v"
alter v.xs1l.va0 = $v
let v = thr + 0.05
set v = "$&v"
alter v.xs1l.va1 = $v
let v = thr - over
set v = "$&v"
alter v.xs1l.va2 = $v
let v = thr + over
set v = "$&v"
alter v.xs1l.va3 = $v

let thr = ($lo2h + $hi2h)/2
let gain = (($yb2h) - ($ya2h))/(($xb2h) - ($xa2h))
let over = 0
if abs(gain) > 0.1
  let over = 0.005/abs(gain)
else
  set dead2h = 1
end
set t2h = "$&thr"
set g2h = "$&gain"
let v = thr - 0.05
set v = "$&v"
alter v.xs2h.va0 = $v
let v = thr + 0.05
set v = "$&v"
alter v.xs2h.va1 = $v
let v = thr - over
set v = "$&v"
alter v.xs2h.va2 = $v
let v = thr + over
set v = "$&v"
alter v.xs2h.va3 = $v

let thr = ($lo2l + $hi2l)/2
let gain = (($yb2l) - ($ya2l))/(($xb2l) - ($xa2l))
let over = 0
if abs(gain) > 0.1
  let over = 0.005/abs(gain)
else
  set dead2l = 1
end
set t2l = "$&thr"
set g2l = "$&gain"
let v = thr - 0.05
set v = "$&v"
alter v.xs2l.va0 = $v
let v = thr + 0.05
set v = "$&v"
alter v.xs2l.va1 = $v
let v = thr - over
set v = "$&v"
alter v.xs2l.va2 = $v
let v = thr + over
set v = "$&v"
alter v.xs2l.va3 = $v

tran 1n 406n
meas tran vs find v(vdda) at=1n
meas tran ivdda avg i(vdda) from=100n to=200n
let vlo = 0.1*vs
let vhi = 0.9*vs
let vmid = 0.5*vs
set vlo = "$&vlo"
set vhi = "$&vhi"
set vmid = "$&vmid"
set failed = 0
let worst = 0
let tworst = 0

* comparator 1h
set ok = 1
if $dead1h = 1
  set ok = 0
end
meas tran dn find v(d1h) at=56n
meas tran dbn find v(db1h) at=56n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d1h) at=156n
meas tran dbn find v(db1h) at=156n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
meas tran dn find v(d1h) at=256n
meas tran dbn find v(db1h) at=256n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d1h) at=356n
meas tran dbn find v(db1h) at=356n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
if $ok = 1
  meas tran tf1h trig v(lat1) val=$vmid rise=1 td=248n targ v(d1h) val=$vlo fall=1 td=248n
  meas tran tr1h trig v(lat1) val=$vmid rise=1 td=348n targ v(d1h) val=$vhi rise=1 td=348n
  let tmax = 1e9*tf1h
  if tr1h > tf1h
    let tmax = 1e9*tr1h
  end
  if tmax > tworst
    let tworst = tmax
  end
  let thr_mv = 1000*$t1h
  let err = abs(thr_mv - 200)
  if err > worst
    let worst = err
  end
  echo "threshold_1h_mv = $&thr_mv"
  echo "y_gain_1h = $g1h"
  echo "decision_1h_ns = $&tmax"
else
  echo "comparator 1h: no threshold, it never toggled or decided the wrong way 50 mV from its threshold"
  set failed = 1
end

* comparator 1l
set ok = 1
if $dead1l = 1
  set ok = 0
end
meas tran dn find v(d1l) at=56n
meas tran dbn find v(db1l) at=56n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d1l) at=156n
meas tran dbn find v(db1l) at=156n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
meas tran dn find v(d1l) at=256n
meas tran dbn find v(db1l) at=256n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d1l) at=356n
meas tran dbn find v(db1l) at=356n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
if $ok = 1
  meas tran tf1l trig v(lat1) val=$vmid rise=1 td=248n targ v(d1l) val=$vlo fall=1 td=248n
  meas tran tr1l trig v(lat1) val=$vmid rise=1 td=348n targ v(d1l) val=$vhi rise=1 td=348n
  let tmax = 1e9*tf1l
  if tr1l > tf1l
    let tmax = 1e9*tr1l
  end
  if tmax > tworst
    let tworst = tmax
  end
  let thr_mv = 1000*$t1l
  let err = abs(thr_mv - -200)
  if err > worst
    let worst = err
  end
  echo "threshold_1l_mv = $&thr_mv"
  echo "y_gain_1l = $g1l"
  echo "decision_1l_ns = $&tmax"
else
  echo "comparator 1l: no threshold, it never toggled or decided the wrong way 50 mV from its threshold"
  set failed = 1
end

* comparator 2h
set ok = 1
if $dead2h = 1
  set ok = 0
end
meas tran dn find v(d2h) at=105.5n
meas tran dbn find v(db2h) at=105.5n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d2h) at=205.5n
meas tran dbn find v(db2h) at=205.5n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
meas tran dn find v(d2h) at=305.5n
meas tran dbn find v(db2h) at=305.5n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d2h) at=405.5n
meas tran dbn find v(db2h) at=405.5n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
if $ok = 1
  meas tran tf2h trig v(lat2) val=$vmid rise=1 td=297.5n targ v(d2h) val=$vlo fall=1 td=297.5n
  meas tran tr2h trig v(lat2) val=$vmid rise=1 td=397.5n targ v(d2h) val=$vhi rise=1 td=397.5n
  let tmax = 1e9*tf2h
  if tr2h > tf2h
    let tmax = 1e9*tr2h
  end
  if tmax > tworst
    let tworst = tmax
  end
  let thr_mv = 1000*$t2h
  let err = abs(thr_mv - 200)
  if err > worst
    let worst = err
  end
  echo "threshold_2h_mv = $&thr_mv"
  echo "y_gain_2h = $g2h"
  echo "decision_2h_ns = $&tmax"
else
  echo "comparator 2h: no threshold, it never toggled or decided the wrong way 50 mV from its threshold"
  set failed = 1
end

* comparator 2l
set ok = 1
if $dead2l = 1
  set ok = 0
end
meas tran dn find v(d2l) at=105.5n
meas tran dbn find v(db2l) at=105.5n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d2l) at=205.5n
meas tran dbn find v(db2l) at=205.5n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
meas tran dn find v(d2l) at=305.5n
meas tran dbn find v(db2l) at=305.5n
if dn > 0.2*vs | dbn < 0.8*vs
  set ok = 0
end
meas tran dn find v(d2l) at=405.5n
meas tran dbn find v(db2l) at=405.5n
if dn < 0.8*vs | dbn > 0.2*vs
  set ok = 0
end
if $ok = 1
  meas tran tf2l trig v(lat2) val=$vmid rise=1 td=297.5n targ v(d2l) val=$vlo fall=1 td=297.5n
  meas tran tr2l trig v(lat2) val=$vmid rise=1 td=397.5n targ v(d2l) val=$vhi rise=1 td=397.5n
  let tmax = 1e9*tf2l
  if tr2l > tf2l
    let tmax = 1e9*tr2l
  end
  if tmax > tworst
    let tworst = tmax
  end
  let thr_mv = 1000*$t2l
  let err = abs(thr_mv - -200)
  if err > worst
    let worst = err
  end
  echo "threshold_2l_mv = $&thr_mv"
  echo "y_gain_2l = $g2l"
  echo "decision_2l_ns = $&tmax"
else
  echo "comparator 2l: no threshold, it never toggled or decided the wrong way 50 mV from its threshold"
  set failed = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let supply_ua = -1e6*ivdda/4
echo "supply_ua = $&supply_ua"
if $failed = 0
  let error_mv = worst
  let decision_ns = tworst
  echo "error_mv = $&error_mv"
  echo "decision_ns = $&decision_ns"
end
.endc

.end
