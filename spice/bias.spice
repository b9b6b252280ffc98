* ------------------------------------------------------------------------------
* bias.spice    Constant-gm reference, start-up and VCMI divider
* ------------------------------------------------------------------------------
* Currents are sourced from VDDA into each consumer's own NMOS diode.

.subckt bias VCM VCMI IB_OPAMP IB_C1H IB_C1L IB_C2H IB_C2L VDDA VSS

* ------------------------------------------------------------------------------
* Constant-gm core, 10 uA a branch
* ------------------------------------------------------------------------------
* Long channels keep the square law, I = 2/(k' (W/L) R^2) (1 - 1/sqrt(K))^2.
xmn1  vbn  vbn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ unit diode
xmn2a vbp  vbn  src  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ K = 4 units,
xmn2b vbp  vbn  src  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58    $ separate for mismatch
xmn2c vbp  vbn  src  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2d vbp  vbn  src  VSS  sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrs   src  VSS  VSS  sky130_fd_pr__res_high_po w=0.69 l=18                                   $ sets 10 uA at tt
xmp1  vbp  vbp  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ diode, 10 uA
xmp2  vbn  vbp  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ unity mirror
xcbp  VDDA vbp  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                         $ holds VBP against output kicks

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With the core off, VBN = 0 lets the weak pull-up lift KICK, and the injector
* pulls VBP down into VBN. Once VBN rises the pull-down takes KICK to ground.
xms1  kick VSS  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 1 uA pull-up
xms2  kick vbn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ overpowers the pull-up
xms3  vbp  kick vbn  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ injector

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
xmo1a IB_OPAMP vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2 x 10 uA
xmo1b IB_OPAMP vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmo2  IB_C1H   vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xmo3  IB_C1L   vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xmo4  IB_C2H   vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xmo5  IB_C2L   vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA

* ------------------------------------------------------------------------------
* VCMI = 2/3 VCM
* ------------------------------------------------------------------------------
* Three equal units match over process; 125 uA from VCM at tt.
* 1.6 kohm at VCMI settles the 40 mV kick of each Q1 start in 6 ns. With 8 kohm
* units VCMI sat 25 mV higher in run than in reset, and the first sample after
* reset came 15 ps late through the bottom-plate switches (1.28 LSB, typ bench).
xrd1  VCM  VCMI VSS  sky130_fd_pr__res_high_po w=0.69 l=4                                   $ top unit
xrd2  VCMI mid  VSS  sky130_fd_pr__res_high_po w=0.69 l=4                                   $ bottom units
xrd3  mid  VSS  VSS  sky130_fd_pr__res_high_po w=0.69 l=4
xcd1  VCMI VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                         $ decoupling, 2 x 1.8 pF
xcd2  VCMI VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
