* ------------------------------------------------------------------------------
* sampler.spice    Stage-1 switched-capacitor network, RC-matched paths
* ------------------------------------------------------------------------------

* Sizing figures are ss_cold (-40 C, 1.71 V) from kit-model operating points:
*   bootstrapped NMOS, Vgs 1.53 V, 0.5 to 1.3 V   1.05 kohm um   (L=0.15)
*   NMOS at VCMI, gate at VDDA                     2.90 kohm um   (L=0.15)
*   low-Vt gate at 0.9 V, both devices W           11.9 kohm um   (L=0.35)
*   PMOS at 1.3 V / NMOS at 0.5 V                  10.0 / 1.8 kohm um
*   off drain junction, NMOS / PMOS / low-Vt N+P   0.75 / 0.46 / 1.05 fF/um
*   on NMOS at VCMI, junction plus half channel    1.4 fF/um
* A path lags its input by Rin(C + Ctop) + Rbp(C + Cisland); both terms are
* matched separately, because Rin and Rbp track differently over corners.
* Wire resistance is not in the netlist and is counted in the arithmetic only.

.subckt sampler INP INN CSP CFP CSN CFN AHP ALP AHN ALN BHP BLP BHN BLN
+ X1P X1N Y1HP Y1HN Y1LP Y1LN VCMI Q3 Q3B Q3P VDDA VSS

* ------------------------------------------------------------------------------
* Boosted gate lines
* ------------------------------------------------------------------------------

xbootp   INP  GP   Q3   Q3B  VDDA VSS  bootstrap
xbootn   INN  GN   Q3   Q3B  VDDA VSS  bootstrap

* ------------------------------------------------------------------------------
* MDAC1 capacitors, 0.5 pF each (four 7.74 um units)
* ------------------------------------------------------------------------------

* capm plate (c0) on the summing node X1, met3 plate on the driven input plate.
* Four 7.74 um units give 499.6 fF at tt (kit model: 2.0 fF/um^2 and 0.19 fF/um
* on a side 0.025 um under the drawn one). The layout interleaves the units of
* Cs and Cf in one column.
xcsp0    X1P  CSP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcsp1    X1P  CSP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcsp2    X1P  CSP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcsp3    X1P  CSP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfp0    X1P  CFP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfp1    X1P  CFP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfp2    X1P  CFP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfp3    X1P  CFP  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcsn0    X1N  CSN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcsn1    X1N  CSN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcsn2    X1N  CSN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcsn3    X1N  CSN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfn0    X1N  CFN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfn1    X1N  CFN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfn2    X1N  CFN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74
xcfn3    X1N  CFN  sky130_fd_pr__cap_mim_m3_1  w=7.74 l=7.74

* ------------------------------------------------------------------------------
* Sub-ADC1 capacitors, C1a 4 x 25 fF and C1b 25 fF (3.39 um units)
* ------------------------------------------------------------------------------

* C1a is four units, so C1b/C1a = 1/4 holds over the MIM edge spread.
* Y1HP and Y1LP sample INP, Y1HN and Y1LN sample INN. Q4 moves each island by
* minus its sampled input, so the preamp inputs must be crossed at the top level.
xc1ahp0 Y1HP AHP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1ahp1 Y1HP AHP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1ahp2 Y1HP AHP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1ahp3 Y1HP AHP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1bhp  Y1HP BHP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1alp0 Y1LP ALP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1alp1 Y1LP ALP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1alp2 Y1LP ALP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1alp3 Y1LP ALP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1blp  Y1LP BLP  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1ahn0 Y1HN AHN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1ahn1 Y1HN AHN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1ahn2 Y1HN AHN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1ahn3 Y1HN AHN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1bhn  Y1HN BHN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1aln0 Y1LN ALN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1aln1 Y1LN ALN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1aln2 Y1LN ALN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1aln3 Y1LN ALN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
xc1bln  Y1LN BLN  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39

* ------------------------------------------------------------------------------
* Input switches on the boosted lines
* ------------------------------------------------------------------------------

* Each input switch is sized by its series capacitance, target 29.1 ps at ss_cold:
*   Cs plate  Ctop = 0.75 W + 26.4 (DAC junctions) + 10 (wire)    W = 20.0
*   Cf plate  Ctop = 0.75 W + 42.0 (output gate) + 10 (wire)      W = 20.5
*   C1a plate Ctop = 0.75 W + 4.2 (Q4 gate) + 5 (wire)            W = 4.05
* so (W/L)SM/(W/L)SS is 4.94 for Cs (551 fF / 112 fF = 4.91) and 5.06 for Cf
* (567 fF / 112 fF).
xmsmsp   CSP  GP   INP  VSS  sky130_fd_pr__nfet_01v8  w=20   l=0.15 as=5.8  ad=5.8  ps=40.58 pd=40.58
xmsmfp   CFP  GP   INP  VSS  sky130_fd_pr__nfet_01v8  w=20.5 l=0.15 as=5.95 ad=5.95 ps=41.58 pd=41.58
xmsshp   AHP  GP   INP  VSS  sky130_fd_pr__nfet_01v8  w=4.05 l=0.15 as=1.17 ad=1.17 ps=8.68  pd=8.68
xmsslp   ALP  GP   INP  VSS  sky130_fd_pr__nfet_01v8  w=4.05 l=0.15 as=1.17 ad=1.17 ps=8.68  pd=8.68
xmsmsn   CSN  GN   INN  VSS  sky130_fd_pr__nfet_01v8  w=20   l=0.15 as=5.8  ad=5.8  ps=40.58 pd=40.58
xmsmfn   CFN  GN   INN  VSS  sky130_fd_pr__nfet_01v8  w=20.5 l=0.15 as=5.95 ad=5.95 ps=41.58 pd=41.58
xmsshn   AHN  GN   INN  VSS  sky130_fd_pr__nfet_01v8  w=4.05 l=0.15 as=1.17 ad=1.17 ps=8.68  pd=8.68
xmssln   ALN  GN   INN  VSS  sky130_fd_pr__nfet_01v8  w=4.05 l=0.15 as=1.17 ad=1.17 ps=8.68  pd=8.68

* ------------------------------------------------------------------------------
* Bottom-plate switches, one Q3P wire
* ------------------------------------------------------------------------------

* X1: 2.9k/144 + 2 (wire) = 22.1 ohm, island 1000 + 1.4*144 + 15 + 10 = 1227 fF,
* 27.1 ps at ss_cold. Y1: 2.9k/W + 5 (wire) into 100 + 25 (C1b) + 30 (preamp)
* + 5 (wire) + 1.4 W gives W = 21 for the same 27.1 ps. The unit figures run
* high on wide devices: small-signal at the sampling bias gives X1 14.2 ohm and
* 18.3 ps at ss_cold, and the Y1 island about 15% above the estimate. Y1 at
* W = 21 left the sub-ADC path 5.2 ps late (sampling bench, ss_cold, schematic)
* and the null falls at W = 24.8. W = 24 keeps 1.5 ps in hand for the wire
* resistance above, which the schematic and the C-only extraction both lack.
xmbpxp   X1P  Q3P  VCMI VSS  sky130_fd_pr__nfet_01v8  w=144 l=0.15 as=41.8 ad=41.8 ps=288.6 pd=288.6
xmbpxn   X1N  Q3P  VCMI VSS  sky130_fd_pr__nfet_01v8  w=144 l=0.15 as=41.8 ad=41.8 ps=288.6 pd=288.6
xmbphp   Y1HP Q3P  VCMI VSS  sky130_fd_pr__nfet_01v8  w=24  l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmbplp   Y1LP Q3P  VCMI VSS  sky130_fd_pr__nfet_01v8  w=24  l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmbphn   Y1HN Q3P  VCMI VSS  sky130_fd_pr__nfet_01v8  w=24  l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmbpln   Y1LN Q3P  VCMI VSS  sky130_fd_pr__nfet_01v8  w=24  l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58

.ends sampler
