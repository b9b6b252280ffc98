# arete-sampler

arete-sampler is the SHA-less front end of a 10-bit, 10 MS/s pipelined ADC on
SKY130 at 1.8 V. Two 1.5-bit stages share one fully differential opamp. MDAC1
and sub-ADC1 sample the input directly, through two bootstrapped paths whose
time constants are matched, so that an undersampled 43 MHz IF gives the same
voltage on both paths and the stage-1 decisions stay correct with no
sample-and-hold. The comparators take their +/-Vref/4 thresholds from a 1:4
capacitor ratio, and a phase generator of sky130_fd_sc_hd cells derives every
phase from a 20 MHz clock.

```
            +------------------ sampler (drawn in Magic) ------------------------+
 INP/INN -->| bootstrap x2 -> SM -> Cs,Cf (0.5 pF each/side) -- X1 -- Q3P       |
   50 ohm   |              -> SS -> C1a (+C1b) x2 ---------- Y1 -- Q3P       |
            +------|-----------------------------|-------------------|--------+
                   | stage1_switches: amplify, DAC and Q4 switches (schematic)
                   | X1 on Q2                    | Y1 (crossed)      | DAC(D1) on Q2
                   v                             v                   |
               +-------+   RESP/RESN      comparator x2 -> D1 -------+
   X2 on Q1 -->| opamp |--> mdac: stage 2 (0.35 pF each/side), sub-ADC2 x2 -> D2
               +-------+--> next stage 0.5 pF on Q1 (bench load)
   bias (constant-gm, start-up, VCMI = 0.6 V)    control (phases, decoders, codes)
```

## 1 Results

The table below gives every row of the specification with its worst figure
over the corners tt, ss_cold and ff_hot, from one whole `signoff run` of
signoff/frontend.toml and of signoff/sampler.toml in the CI run of commit
01b51f5 on a clean clone (both SIGNOFF PASS). The sampling network is drawn,
and every transistor bench runs its extracted netlist with the other blocks'
schematics, so "extracted" below means the extracted sampler in that circuit.
The model rows come from the real-number model, fitted at each corner to the
model bench's own runs of the extracted sampler. Limits are the
specification's.

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| path_difference | at most 10 mV | 1.51 mV (tt 1.25, ss_cold 1.20) | ff_hot | extracted | sampling bench, signoff/sampler.toml (1.49 mV in signoff/frontend.toml) |
| residue_error | at most 2 mV | 0.31 mV (tt 0.18, ss_cold 0.07) | ff_hot | extracted | residue bench |
| phase_margin | at least 60 deg | 68.2 deg (tt 68.4, ss_cold 71.0) | ff_hot | extracted | stability bench |
| comparator_threshold | at most 80 mV | 70.5 mV (tt 29.5, ss_cold 33.5), 20 samples | ff_hot | extracted (own cells, generator's output cells on its edges) | threshold bench |
| supply_current | at most 2.8 mA | 1.73 mA | tt | extracted | typ bench |
| sndr | at least 55 dB | 58.44 dB (tt 59.48, ss_cold 60.36) | ff_hot | model | model bench |
| model_agreement | at most 1 mV | 0.636 mV (tt 0.422, ff_hot 0.368), from the 43.75 MHz record; the DC levels give 0.063 to 0.178 mV | ss_cold | model against extracted | model bench |
| function_typical | at most 1 LSB | 0.53 LSB | tt | extracted | typ bench |
| function_corners | at most 1 LSB | 0.29 LSB (tt 0.25, ff_hot 0.12) | ss_cold | extracted | corners bench |
| startup | at most 2 us | 0.55 us (tt 0.38, ff_hot 0.30) | ss_cold | schematic | startup bench |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | | logic (kit Verilog models, typical SDF) | logic bench |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns, at least 0 ns | 0, 0.655 ns, 0.198 ns | | logic (routed) | flow bench |
| path_difference_stretch (stretch) | at most 4 mV | 1.49 mV | ff_hot | extracted | sampling bench |
| sfdr (stretch) | at least 70 dB | 77.81 dB (tt 78.52, ss_cold 78.64) | ff_hot | model | model bench |

The drawn sampler (signoff/sampler.toml) has zero DRC errors in Magic and
KLayout and matches its schematic in LVS, and its three planted faults (an SS
switch sized for C1b and a boost capacitor with its bottom plate left
unconnected, each in both views, and an input strap drawn over a comparator
column) fail its path_difference row. In signoff/frontend.toml a fifth Cf
unit on each side of MDAC1 (both views) takes the model's SNDR to 28 dB, and
a Q3P gate on the late CK tap fails 288 checks of the logic bench. The
project's own rows hold at every corner: the model's third harmonic against
the transistors is 0.086 mV at worst (ss_cold, at most 0.25), the worst device
voltage is 1.97 V at ff_hot against the design rule of 1.98 V (corners
bench), the smallest gap between phase edges is 0.25 ns (0.24 ns over the
crossings), and the front end comes up right with RESETB tied high and after
a reset pulse (power-up bench, ss_cold). Through a 100 us supply ramp with
RESETB tied high (`make powerup-slow-ramp`, ss_cold, extracted sampler,
outside CI) the bias core starts at 71.4 us, the codes are right from 85.3 us
(1.46 V), and none of the 12 conversions checked at full supply is wrong. The
model is compared with the transistors at four DC levels and over a 43.75 MHz
record of the whole front end. Every part not built or not met stands in
[signoff/pending](signoff/pending) with its reason: the kit cells' device
voltages, which signoff reads from netlists without junction areas (a 'tool:'
row), and the phase margin at ss, 1.71 V, -40 C with res and cap low, where
the stability bench's opamp outputs sit at VDDA (`make crossings`).

The CI run above (`.ci/run` on a clean clone with an empty HOME, held to two
cores with `taskset -c 0,1` as on the smallest CI machine) took 110.3 minutes
and 179.4 minutes of user CPU time, against the 120 minutes and 180 CPU
minutes that CI allows. The same run on a clean clone of commit bd8e2d3, whose
changes are documents only, took 109.0 minutes and 183.1 CPU minutes, over
the CPU budget: the budget is missed by the run-to-run spread and stands open
in signoff/pending (ci_cpu_time). The table below gives each bench's share of
the run of 01b51f5, summed over its runs as the time from the first to the
last file that each run wrote. A planted fault's share is the
wall time of its fault run. These spans take in the time that a run waited
for a core, so they add up to about 181 minutes, a little over the user time.

| bench | what it measures | runs | minutes |
|---|---|---|---|
| threshold | comparator thresholds in the front end's own cells, 8-step search | 60 | 62.7 |
| model | model fit at each corner (residue levels, sampling, .noise), 43.75 MHz whole-circuit record, Verilator record; and its planted fault | 3 + 3 | 26.8 + 30.2 |
| residue | stage-1 residue at 13 levels, whole front end | 3 | 15.3 |
| sampling (sampler.toml) | path difference on the drawn cell, and its 3 planted faults | 3 + 9 | 3.7 + 12.8 |
| corners | whole front end, 8 conversions at 43.75 MHz | 3 | 7.2 |
| typ | whole front end, 24 conversions at 42.917 MHz | 1 | 5.5 |
| stability | loop gain of both amplify configurations with real loads | 3 | 4.8 |
| powerup | 100 ns supply ramp with RESETB high, reset pulse | 1 | 4.8 |
| sampling | path difference and device voltages, extracted sampler | 3 | 3.7 |
| phases, startup | edges of the phase generator, bias start-up | 3 + 3 | 2.1 |
| flow, logic | stock OpenROAD flow; logic testbench and reset test, and its planted fault | 1, 1 + 1 | 1.4, 0.1 |

Unit tests (with one Verilator build of the model), the logic netlist check,
the sampler's layout, DRC, LVS and extraction take the rest.

## 2 Views

The table below lists the views of the design and how far each is checked.

| view | path | state |
|---|---|---|
| schematics | spice/ | every block, one subcircuit a file; the top level is spice/frontend.spice |
| layout of the sampling network | layout/sampler.tcl | Magic script from the kit's generators; zero DRC errors (Magic and KLayout), LVS match, extracted with capacitance |
| extracted sampler | build/extracted/sampler.spice | made by `make extract`, simulated in every bench |
| logic | rtl/control.sv, rtl/output_register.sv, rtl/frontend_logic.sv | phase generator and decoders in kit cells (its SPICE netlist spice/control.spice is generated and checked in CI), output register in synthesisable SystemVerilog |
| real-number model | model/frontend_model.sv | fitted at each corner by the model bench (arete/model_bench.py), run in Verilator for SNDR and SFDR |
| logic testbench and reset test | benches/logic/ | Icarus, kit Verilog cell models with typical SDF delays, around the model |
| OpenROAD flow of the logic | flow/ | stock flow on sky130hd, routed and timed at the slow and fast corners with a 5% derate |

## 3 Use

Two commands set up and run everything on a machine with the kit under
`$PDK_ROOT`, ngspice, Yosys, Magic, Netgen, Verilator, Icarus Verilog,
OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`:

| command | what it does |
|---|---|
| `make typ` | the main job: the whole front end at typical (24 conversions at 42.917 MHz), printing its figures |
| `make test` | the test command: unit tests, the logic netlist check, the sampler's layout, then `signoff run` on both configurations and the pending list |

Other targets are listed below. Each installs the Python packages of
requirements.txt where they are missing.

| target | what it does |
|---|---|
| `make corners` | the whole front end and the block benches at every locked corner, thresholds over 20 samples |
| `make model` | the model fit at every corner; writes doc/model_parameters.rst and the spectrum of the lowest-SNDR corner |
| `make model-converge` | the model bench at every corner with its sampling run repeated at half the refined step and a tenth of reltol |
| `make sndr` | the model's coherent 43 MHz FFT alone on a parameter file (`SNDR_PARAMS=...`), with its spectrum plot |
| `make logic`, `make flow` | the logic testbench and reset test, and the stock OpenROAD flow of the logic |
| `make datasheet` | doc/datasheet.rst from doc/datasheet_template.rst and the last whole signoff run of each configuration |
| `make layout`, `make extract`, `make caps` | the sampler's GDS, its extracted netlist, and its extracted Cs/Cf |
| `make crossings` | the block benches and the corners bench at the eight crossings of the supply, temperature and process ranges (doc/crossings.rst) |
| `make mismatch` | path difference and capacitor ratios over 10 fixed-seed samples at tt (doc/mismatch.rst) |
| `make threshold-network` | comparator thresholds with the kit-cell phase generator, 20 samples at each corner (doc/threshold_network.rst) |
| `make phase-edges` | the phase generator's edges at the locked corners and the crossings, which drive the threshold bench (benches/phase_edges.csv) |
| `make sweep-bottom-plate` | the Y1 bottom-plate width at 19.2, 24 and 28.8 um (doc/sweep_bottom_plate.rst) |
| `make path-frequency` | the path difference at tt from 3.75 to 73.75 MHz (doc/path_frequency_tt.png) |
| `make netlist`, `make plots`, `make layout-png` | the logic's SPICE from rtl/control.sv, and the datasheet's plots |

## 4 Sign-off

The project is judged by `signoff`, a tool that the project needs and does not
contain. `signoff run signoff/frontend.toml` runs every bench at tt, ss_cold
and ff_hot, on the extracted sampler and the other blocks' schematics, the
comparator row over 20 fixed-seed mismatch samples, the model bench at every
corner, and the logic testbench, reset test and flow once. It plants two
faults: a fifth Cf unit on each side of MDAC1, drawn in both views, which the
model's SNDR must catch, and a Q3P gate on the late CK tap, which the logic
testbench must catch. `signoff run signoff/sampler.toml` checks the drawn
sampler (DRC, LVS, extraction), runs the path difference on it at every
corner, and plants the three faults that it must catch (an SS switch sized for
C1b and a boost capacitor with its bottom plate left unconnected, each in both
views, and an input strap drawn over a comparator column). Each
holds its figures to the locked limits in signoff/*.limits.toml. The last line
of each is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 5 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a file; control.spice is generated from rtl/control.sv |
| layout/ | the Magic script that draws the sampler |
| rtl/ | the logic: the phase generator in sky130_fd_sc_hd cells, the output register and the logic top |
| model/ | the real-number SystemVerilog model and its Verilator testbench |
| flow/ | the stock OpenROAD flow settings, constraints and scripts of the logic |
| benches/ | plain ngspice decks, one for each bench, the model bench's decks (benches/model/), the logic testbench (benches/logic/), and the configurations of the make targets outside CI |
| arete/ | Python measurement code (reconstruction, residue, device voltages, spectrum, model fit and bench, tables, datasheet) and the netlister |
| signoff/ | the two configurations, the locked limits copies and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design failure notes, generated tables, PNG plots |
