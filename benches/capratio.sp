capratio: stage-1 capacitor ratios of the sampler
* ------------------------------------------------------------------------------
* capratio.sp    Stage-1 capacitor ratios of the sampler
* ------------------------------------------------------------------------------
* Each plate is driven in turn at 1 MHz while the islands sit on 0 V AC
* sources, so each island current is one capacitor's admittance, wiring
* coupling included, and the switch junctions on the driven plates drop out.

vdda     vdda  0  {vdd}
vcmi     vcmi  0  0.6
vin      in    0  0.9

* ------------------------------------------------------------------------------
* Plates, islands and phases
* ------------------------------------------------------------------------------

vcsp     csp   0  dc 0.9 ac 0
vcfp     cfp   0  dc 0.9 ac 0
vcsn     csn   0  dc 0.9 ac 0
vcfn     cfn   0  dc 0.9 ac 0
vahp     ahp   0  dc 0.9 ac 0
valp     alp   0  dc 0.9 ac 0
vahn     ahn   0  dc 0.9 ac 0
valn     aln   0  dc 0.9 ac 0
vbhp     bhp   0  dc 0.9 ac 0
vblp     blp   0  dc 0.9 ac 0
vbhn     bhn   0  dc 0.9 ac 0
vbln     bln   0  dc 0.9 ac 0

vx1p     x1p   0  0.6
vx1n     x1n   0  0.6
vy1hp    y1hp  0  0.6
vy1hn    y1hn  0  0.6
vy1lp    y1lp  0  0.6
vy1ln    y1ln  0  0.6

* Hold: every switch of the sampler open
vq3      q3    0  0
vq3b     q3b   0  {vdd}
vq3p     q3p   0  0

xdut     in in csp cfp csn cfn ahp alp ahn aln bhp blp bhn bln
+        x1p x1n y1hp y1hn y1lp y1ln vcmi q3 q3b q3p vdda 0  sampler

.control
set num_threads=1

* ------------------------------------------------------------------------------
* One capacitor at a time
* ------------------------------------------------------------------------------

* Each run leaves one plate source at 1 V AC; the island current gives C.
let w = 2*pi*1e6
foreach plate csp cfp csn cfn ahp alp ahn aln bhp blp bhn bln
  alter v{$plate} acmag=1
  ac lin 1 1meg 1meg
  alter v{$plate} acmag=0
end

* ac1 to ac12 follow the plate order above
let c_sp  = mag(ac1.i(vx1p))/w
let c_fp  = mag(ac2.i(vx1p))/w
let c_sn  = mag(ac3.i(vx1n))/w
let c_fn  = mag(ac4.i(vx1n))/w
let c_ahp = mag(ac5.i(vy1hp))/w
let c_alp = mag(ac6.i(vy1lp))/w
let c_ahn = mag(ac7.i(vy1hn))/w
let c_aln = mag(ac8.i(vy1ln))/w
let c_bhp = mag(ac9.i(vy1hp))/w
let c_blp = mag(ac10.i(vy1lp))/w
let c_bhn = mag(ac11.i(vy1hn))/w
let c_bln = mag(ac12.i(vy1ln))/w

* ------------------------------------------------------------------------------
* Ratios
* ------------------------------------------------------------------------------

* Stage-1 gain is 1 + Cs/Cf; a gain error e leaves 1.6 V x e of residue error
* over the full input range once the offset is removed.
let gain_p = 1 + c_sp/c_fp
let gain_n = 1 + c_sn/c_fn
let gain_error_pct = abs((gain_p + gain_n)/4 - 1)*100
let residue_error_mv = 1600*abs((gain_p + gain_n)/4 - 1)
let gain_mismatch_pct = abs(gain_p - gain_n)/2*100

* Each input switch is sized for its own plate, so the MDAC1 to sub-ADC1
* capacitance ratio sets the time-constant match.
let path_ratio_p = (c_sp + c_fp)/c_ahp
let path_ratio_n = (c_sn + c_fn)/c_ahn
let threshold_ratio_h = (c_bhp + c_bhn)/(c_ahp + c_ahn)
let threshold_ratio_l = (c_blp + c_bln)/(c_alp + c_aln)

let cs_ff  = c_sp*1e15
let cf_ff  = c_fp*1e15
let c1a_ff = c_ahp*1e15
let c1b_ff = c_bhp*1e15
echo "cs_p_ff = $&cs_ff"
echo "cf_p_ff = $&cf_ff"
echo "c1a_hp_ff = $&c1a_ff"
echo "c1b_hp_ff = $&c1b_ff"
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
echo "gain_error_pct = $&gain_error_pct"
echo "gain_mismatch_pct = $&gain_mismatch_pct"
echo "residue_error_mv = $&residue_error_mv"
echo "path_ratio_p = $&path_ratio_p"
echo "path_ratio_n = $&path_ratio_n"
echo "threshold_ratio_high = $&threshold_ratio_h"
echo "threshold_ratio_low = $&threshold_ratio_l"
.endc
.end
