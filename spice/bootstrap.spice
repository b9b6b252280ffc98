* ------------------------------------------------------------------------------
* bootstrap.spice    Gate booster with tracking assist, one per side
* ------------------------------------------------------------------------------

.subckt bootstrap IN G Q3 Q3B VDDA VSS

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------

* 1.0 pF keeps G - IN at 1.58 to 1.60 V in track, 88% of VDDA (sampling bench, tt)
* The capm plate (c0) faces T, so the met3 plate parasitic loads the driven node B.
xcboost  T    B    sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Late release of B
* ------------------------------------------------------------------------------

* QD is Q3B through an always-on pass gate, about 170 ps late into its gate load.
* B must stay grounded while G takes its charge from T at the Q3 rise; released
* at once, B is pulled 0.3 V below VSS. A clocked inverter here kicked QD 0.1 V
* below VSS by its channel charge, which the pass gate does not.
xmqdp    QD   VSS  Q3B  VDDA sky130_fd_pr__pfet_01v8  w=0.42 l=0.4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmqdn    QD   VDDA Q3B  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Precharge in hold
* ------------------------------------------------------------------------------

* W=16: holds B within 0.05 V of VSS while the gate line charges from T. At W=8
* B fell to -0.1 V after reset at ff_hot and put 2.01 V across xmoff (corners bench).
xmbot    B    QD   VSS  VSS  sky130_fd_pr__nfet_01v8  w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
* W=2: refills 1 pF within the 75 ns hold
* Bulk on T: in track gate and bulk both sit at T, the VDDA junction is reverse biased.
xmtop    VDDA G    T    T    sky130_fd_pr__pfet_01v8  w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* Gate switch and its control
* ------------------------------------------------------------------------------

* W=6: G must follow T closely in track, so its resistance sets the line lag
* Bulk on T: source and bulk move together, the junction at G never forward biases.
xmgate   G    P    T    T    sky130_fd_pr__pfet_01v8  w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* W=1: P to VDDA in hold, turns the gate switch off first when Q3 falls
xmoff    P    Q3   VDDA VDDA sky130_fd_pr__pfet_01v8  w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* W=1: P to B in track, moves only the gate charge of xmgate
xmkick   P    Q3   B    VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* MOS capacitor on P, about 9 fF: the Q3 rise kicked P 87 mV above VDDA and put
* 1.99 V across xmgate gate-drain at ss, 1.89 V, -40 C. With it the kick is 43 mV.
xmcp     VSS  P    VSS  VSS  sky130_fd_pr__nfet_01v8  w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* Input to B and tracking assist
* ------------------------------------------------------------------------------

* W=4: boosted, constant Vgs, carries the tracking current of the whole gate line
* Gate-to-bulk reaches IN + VDDA over an inverted channel, the oxide sees only Vgs.
xmin     B    G    IN   VSS  sky130_fd_pr__nfet_01v8  w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Tracking assist, W=2 and W=1: a gate on QD and Q3 in parallel with xmin
* The PMOS is strongest at the top of the range, where body effect weakens xmin.
xmassp   B    QD   IN   VDDA sky130_fd_pr__pfet_01v8  w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmassn   B    Q3   IN   VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------

* W=8 low-Vt cascode on VDDA: wide so D stays near VDDA - Vt while G is above VDDA.
* The standard device let D fall to 0.83 V at hold entry, 2.01 V across it at ss_cold.
* Gate-to-bulk up to IN + VDDA over an inverted channel.
xmcas    G    VDDA D    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* W=0.5 L=0.5: current-limited, so the cascode keeps its drain-source under 1.98 V
* G then takes about 2 ns to fall, which is after the sampling instant of Q3P.
xmdis    D    Q3B  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends bootstrap
