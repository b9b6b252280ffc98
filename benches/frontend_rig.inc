* ------------------------------------------------------------------------------
* frontend_rig.inc    Supplies, clock, references and load of the front end
* ------------------------------------------------------------------------------
* The deck that includes this defines the input sources inp_s and inn_s.
* CK rises at 10 ns + k * 50 ns and RESETB is released at 100 ns, so
* conversion k starts at 110 ns + k * 100 ns.

.include ../spice/stage1.spice
.include ../spice/frontend.spice
.include nextload.inc

.param tedge = 100p

vdda  vdda   0 {vdd}
vddd  vddd   0 {vdd}
vrefp refp_s 0 1.3
vrefn refn_s 0 0.5
vcm   vcm_s  0 0.9
rrefp refp_s vrefp  50
rrefn refn_s vrefn  50
rcm   vcm_s  vcm    50
rinp  inp_s  inp    50
rinn  inn_s  inn    50

vck   ck_s   0 pulse(0 {vdd} 10n {tedge} {tedge} {25n - tedge} 50n)
vrst  rst_s  0 pwl(0 0 50n 0 {50n + tedge} {vdd})
rck   ck_s   ck     50
rrst  rst_s  resetb 50

* The constant-gm bias has a second, dead operating point; the start-up bench
* covers leaving it, so the record starts from the running state.
.nodeset v(xdut.xbias.vbn)=0.75

xdut inp inn vrefp vrefn vcm ck resetb d1_1 d1_0 d2_1 d2_0 resp resn q1 q1p vdda vddd 0 frontend
xload resp resn q1 q1p vcm vdda 0 nextload
