* ------------------------------------------------------------------------------
* mdac.spice    Stage-2 MDAC and sub-ADC2 capacitor networks
* ------------------------------------------------------------------------------
* Top plates (c0) face the summing and comparator nodes.
* Cf2 stays on the opamp output in both phases: in Q2 it samples residue 1
* against X2 at VCMI, in Q1 it is the feedback capacitor. This saves the
* mid-rail switch that a separate sampling path would need.

.subckt mdac OUTP OUTN OPIP OPIN VCM VCMI VREFP VREFN Y2HP Y2HN Y2LP Y2LN
+ Q1 Q1B Q1P Q2 Q2B Q2P QZ E2P E2PB E2Z E2ZB E2M E2MB VDDA VSS

* ------------------------------------------------------------------------------
* P side
* ------------------------------------------------------------------------------

* MDAC2 capacitors
xcsp     xp    ap    sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08                                        $ Cs2 = 0.35 pF
xcfp     xp    OUTP  sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08                                        $ Cf2 = 0.35 pF, matched unit

* Cs2 plate: residue 1 in Q2, DAC in Q1
xmspn    ap    Q2    OUTP  VSS   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ mid-rail gate, 1.5 kohm parallel at ss_cold
xmspp    ap    Q2B   OUTP  VDDA  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ tau with Cs2 under 0.5 ns at ss_cold
xmdpr    ap    E2PB  VREFP VDDA  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ lvt: 0.2 V overdrive left on a regular pfet
xmdpn    ap    E2M   VREFN VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 1.2 V overdrive
xmdpzn   ap    E2Z   VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ mid-rail, as the sampling gate
xmdpzp   ap    E2ZB  VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* Summing node X2
xmbp     xp    Q2P   VCMI  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ bottom plate, 0.6 V leaves 1.1 V of drive
xmop     xp    Q1    OPIN  VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ opamp sharing, in the loop: kept small-R
cwpx     xp    VSS   30f                                                                             $ wire load estimate

* Sub-ADC2 +Vref/4 network
xc1ahp0  Y2HP  ahp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1a = 4 units of 25 fF, so C1b/C1a is exact
xc1ahp1  Y2HP  ahp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1ahp2  Y2HP  ahp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1ahp3  Y2HP  ahp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1bhp   Y2HP  bhp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1b = one 25 fF unit, threshold C1b/C1a Vref
xmahpn   ahp   Q2    OUTP  VSS   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ tracks residue 1 in Q2
xmahpp   ahp   Q2B   OUTP  VDDA  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmchpn   ahp   Q1    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ C1a plate at VCM in Q1
xmchpp   ahp   Q1B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrhp    bhp   Q1B   VREFP VDDA  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ threshold stored in Q1
xmvhpn   bhp   Q2    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ C1b plate to VCM in Q2
xmvhpp   bhp   Q2B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmyhp    Y2HP  Q1P   VCMI  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ Y2 reset, opens 0.5 ns before the Q1 switches
cwhpy    Y2HP  VSS   10f                                                                             $ wire load estimate

* Sub-ADC2 -Vref/4 network
xc1alp0  Y2LP  alp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1a = 4 units of 25 fF, so C1b/C1a is exact
xc1alp1  Y2LP  alp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1alp2  Y2LP  alp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1alp3  Y2LP  alp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1blp   Y2LP  blp   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1b = one 25 fF unit, threshold C1b/C1a Vref
xmalpn   alp   Q2    OUTP  VSS   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ tracks residue 1 in Q2
xmalpp   alp   Q2B   OUTP  VDDA  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmclpn   alp   Q1    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ C1a plate at VCM in Q1
xmclpp   alp   Q1B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrlp    blp   Q1    VREFN VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ threshold stored in Q1
xmvlpn   blp   Q2    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ C1b plate to VCM in Q2
xmvlpp   blp   Q2B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmylp    Y2LP  Q1P   VCMI  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ Y2 reset, opens 0.5 ns before the Q1 switches
cwlpy    Y2LP  VSS   10f                                                                             $ wire load estimate

* ------------------------------------------------------------------------------
* N side
* ------------------------------------------------------------------------------

* MDAC2 capacitors
xcsn     xn    an    sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08                                        $ Cs2 = 0.35 pF
xcfn     xn    OUTN  sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08                                        $ Cf2 = 0.35 pF, matched unit

* Cs2 plate: residue 1 in Q2, DAC in Q1
xmsnn    an    Q2    OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ mid-rail gate, 1.5 kohm parallel at ss_cold
xmsnp    an    Q2B   OUTN  VDDA  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ tau with Cs2 under 0.5 ns at ss_cold
xmdnr    an    E2MB  VREFP VDDA  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ lvt: 0.2 V overdrive left on a regular pfet
xmdnn    an    E2P   VREFN VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 1.2 V overdrive
xmdnzn   an    E2Z   VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ mid-rail, as the sampling gate
xmdnzp   an    E2ZB  VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* Summing node X2
xmbn     xn    Q2P   VCMI  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ bottom plate, 0.6 V leaves 1.1 V of drive
xmon     xn    Q1    OPIP  VSS   sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ opamp sharing, in the loop: kept small-R
cwnx     xn    VSS   30f                                                                             $ wire load estimate

* Sub-ADC2 +Vref/4 network
xc1ahn0  Y2HN  ahn   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1a = 4 units of 25 fF, so C1b/C1a is exact
xc1ahn1  Y2HN  ahn   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1ahn2  Y2HN  ahn   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1ahn3  Y2HN  ahn   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1bhn   Y2HN  bhn   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1b = one 25 fF unit, threshold C1b/C1a Vref
xmahnn   ahn   Q2    OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ tracks residue 1 in Q2
xmahnp   ahn   Q2B   OUTN  VDDA  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmchnn   ahn   Q1    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ C1a plate at VCM in Q1
xmchnp   ahn   Q1B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrhn    bhn   Q1    VREFN VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ threshold stored in Q1
xmvhnn   bhn   Q2    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ C1b plate to VCM in Q2
xmvhnp   bhn   Q2B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmyhn    Y2HN  Q1P   VCMI  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ Y2 reset, opens 0.5 ns before the Q1 switches
cwhny    Y2HN  VSS   10f                                                                             $ wire load estimate

* Sub-ADC2 -Vref/4 network
xc1aln0  Y2LN  aln   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1a = 4 units of 25 fF, so C1b/C1a is exact
xc1aln1  Y2LN  aln   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1aln2  Y2LN  aln   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1aln3  Y2LN  aln   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc1bln   Y2LN  bln   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39                                        $ C1b = one 25 fF unit, threshold C1b/C1a Vref
xmalnn   aln   Q2    OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ tracks residue 1 in Q2
xmalnp   aln   Q2B   OUTN  VDDA  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmclnn   aln   Q1    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ C1a plate at VCM in Q1
xmclnp   aln   Q1B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrln    bln   Q1B   VREFP VDDA  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ threshold stored in Q1
xmvlnn   bln   Q2    VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ C1b plate to VCM in Q2
xmvlnp   bln   Q2B   VCM   VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmyln    Y2LN  Q1P   VCMI  VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ Y2 reset, opens 0.5 ns before the Q1 switches
cwlny    Y2LN  VSS   10f                                                                             $ wire load estimate

* ------------------------------------------------------------------------------
* Opamp input clear in the non-overlap gaps
* ------------------------------------------------------------------------------
* The opamp inputs float in each gap and collect switch charge from the stage
* that just let go; joined to the next summing node, that charge moved the
* stage-2 gain by 1.5% (typ bench, tt). QZ holds them at VCMI for 0.4 ns.
xmzp     OPIP  QZ    VCMI  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 45 ps into the input capacitance
xmzn     OPIN  QZ    VCMI  VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matched to xmzp

.ends mdac

