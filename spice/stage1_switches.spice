* ------------------------------------------------------------------------------
* stage1_switches.spice    MDAC1 amplify and DAC, sub-ADC1 Q4 switches
* ------------------------------------------------------------------------------

* Sizing figures are those of sampler.spice (ss_cold, kit-model operating points).

.subckt stage1_switches CSP CFP CSN CFN AHP ALP AHN ALN BHP BLP BHN BLN X1P X1N
+ OUTP OUTN OPIP OPIN VCM VREFP VREFN Q2 Q2B Q2F Q2FB Q4 Q4B
+ E1P E1PB E1Z E1ZB E1M E1MB VDDA VSS

* ------------------------------------------------------------------------------
* Amplify: X1 to the opamp, Cf to the output
* ------------------------------------------------------------------------------

* X1P to OPIN and X1N to OPIP for negative feedback. W=20: 145 ohm at ss_cold.
xmopp    X1P  Q2   OPIN VSS  sky130_fd_pr__nfet_01v8  w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmopn    X1N  Q2   OPIP VSS  sky130_fd_pr__nfet_01v8  w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
* Cf output gate, low-Vt W=40+40: 300 ohm at ss_cold keeps its pole near 1 GHz.
* Q2F is Q2 that also stays high in reset, so Cf then holds the output's VCM.
xmcfpn   CFP  Q2F  OUTP VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcfpp   CFP  Q2FB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt  w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcfnn   CFN  Q2F  OUTN VSS  sky130_fd_pr__nfet_01v8_lvt  w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcfnp   CFN  Q2FB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt  w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58

* ------------------------------------------------------------------------------
* MDAC1 reference switches on the Cs plates
* ------------------------------------------------------------------------------

* Each about 600 ohm at ss_cold, 0.3 ns into 0.5 pF, settled well inside Q2
* PMOS W=16 (10k/16), NMOS W=3 (1.8k/3), low-Vt gate W=16+16 (11.9k/16 = 740 ohm).
xmdpp    CSP  E1PB VREFP VDDA sky130_fd_pr__pfet_01v8      w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmdmp    CSP  E1M  VREFN VSS  sky130_fd_pr__nfet_01v8      w=3  l=0.15 as=0.87 ad=0.87 ps=6.58  pd=6.58
xmdzpn   CSP  E1Z  VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmdzpp   CSP  E1ZB VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmdpn    CSN  E1P  VREFN VSS  sky130_fd_pr__nfet_01v8      w=3  l=0.15 as=0.87 ad=0.87 ps=6.58  pd=6.58
xmdmn    CSN  E1MB VREFP VDDA sky130_fd_pr__pfet_01v8      w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmdznn   CSN  E1Z  VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmdznp   CSN  E1ZB VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58

* ------------------------------------------------------------------------------
* Sub-ADC1 Q4 switches
* ------------------------------------------------------------------------------

* C1a plate to VCM, low-Vt W=2+2: 6 kohm into the C1a series load, 0.4 ns
xmahpn   AHP  Q4   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmahpp   AHP  Q4B  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmalpn   ALP  Q4   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmalpp   ALP  Q4B  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmahnn   AHN  Q4   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmahnp   AHN  Q4B  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmalnn   ALN  Q4   VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmalnp   ALN  Q4B  VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* C1b plate at VCM outside Q4, low-Vt W=4+4: 3 kohm, part of the Y1 island in track
xmbhpn   BHP  Q4B  VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbhpp   BHP  Q4   VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmblpn   BLP  Q4B  VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmblpp   BLP  Q4   VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbhnn   BHN  Q4B  VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbhnp   BHN  Q4   VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmblnn   BLN  Q4B  VCM   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmblnp   BLN  Q4   VCM   VDDA sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* C1b plate to the reference in Q4: +Vref/4 takes VREFP on the INP island,
* -Vref/4 takes VREFN. PMOS W=2 (5 kohm) and NMOS W=1 (1.8 kohm) into 25 fF.
xmrhp    BHP  Q4B  VREFP VDDA sky130_fd_pr__pfet_01v8  w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmrlp    BLP  Q4   VREFN VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrhn    BHN  Q4   VREFN VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrln    BLN  Q4B  VREFP VDDA sky130_fd_pr__pfet_01v8  w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends stage1_switches
