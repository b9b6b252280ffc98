* ------------------------------------------------------------------------------
* comparator.spice    Preamp-latch comparator with SR output stage
* ------------------------------------------------------------------------------

.subckt comparator INP INN LAT D DB IBIAS VDDA VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode
xmnb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 10 uA at moderate overdrive, long for mirror accuracy
xmnb1 PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of W, 5 uA keeps the bias branch cheap
xmpb0 PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one finger of the tail, 5 uA

* preamp tail
xmpt TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 12 fingers, 60 uA at 0.15 V overdrive, 0.34 V headroom at ss_cold

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------

* input pair
* Low-Vt devices are used because the 01v8 PMOS threshold reaches 1.1 V at
* ss_cold, which leaves no tail headroom with the gates at 0.6 V.
xmp1 OUTM INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8 um^2 for 5.5 mV sigma at Y against about 40 fF of gate
xmp2 OUTP INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matched to xmp1

* resistor loads
xrl1 OUTM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.6 $ 20 kohm, gain near 5 and a 0.6 V output level for the latch pair
xrl2 OUTP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20.6 $ matched to xrl1

* kickback absorbers
* The latch input gates dump their channel charge into OUTM and OUTP when LAT
* falls. Without these the outputs kicked to -0.8 V (corners bench, tt).
xco1 OUTM VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, kick near -0.3 V, 1.5 ns with the 20 kohm load
xco2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ matched to xco1

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------

xmcp LATB LAT VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the latch tail and four reset gates
xmcn LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ balanced edges with xmcp
xmcl VSS LATB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 35 fF, slows LATB so the reset kicks the latch nodes less below VSS

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------

* PMOS input suits the low preamp output level (about 0.6 V)
xmlt LTAIL LATB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strong tail for fast regeneration
xml1 SIDEP OUTM LTAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 2 um^2, 11 mV sigma before the preamp gain of 4 to 5
xml2 SIDEN OUTP LTAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ matched to xml1
xml3 LATP LATN SIDEP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cross-coupled pull-up, low Vt so it conducts before SIDEP nears VDDA
xml4 LATN LATP SIDEN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xml3
xml5 LATP LATN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ cross-coupled pull-down, small to load the outputs lightly
xml6 LATN LATP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matched to xml5

* reset while LAT is low
xmr1 LATP LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, resets within the 50 ns low phase
xmr2 LATN LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xmr3 SIDEP LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, clears the internal node memory
xmr4 SIDEN LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* ------------------------------------------------------------------------------
* SR hold stage
* ------------------------------------------------------------------------------

* Ratioed set-reset latch: weak cross-coupled inverters, overridden by the
* latch outputs. It has no series stack, because the floating middle node of
* a NOR stack coupled 0.12 V above VDDA (corners bench, ff_hot).
xms1 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak keeper, loses to xms5
xms2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ keeper pull-down
xms3 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to xms1
xms4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to xms2
xms5 QB LATP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ set, about 8 times the keeper PMOS
xms6 Q LATN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reset, matched to xms5

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cwinp  INP  VSS 2f $ wire load estimate
cwinn  INN  VSS 2f $ wire load estimate
cwoutm OUTM VSS 2f $ wire load estimate
cwoutp OUTP VSS 2f $ wire load estimate
cwlatb LATB VSS 2f $ wire load estimate
cwlatp LATP VSS 1f $ wire load estimate
cwlatn LATN VSS 1f $ wire load estimate
cwd    D    VSS 2f $ wire load estimate
cwdb   DB   VSS 2f $ wire load estimate

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

xmop D QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ decoder gates and routing, about 20 fF
xmon D QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ balanced edges with xmop
xmobp DB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same load as D
xmobn DB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ balanced edges with xmobp

.ends comparator
