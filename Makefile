# ------------------------------------------------------------------------------
# Makefile    arete-sampler builds, benches and tests
# ------------------------------------------------------------------------------

PYTHON   ?= python3
CONFIG   := signoff/frontend.toml
GDS      := build/gds/sampler.gds
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CORNERS  := tt,ss_cold,ff_hot
CROSSINGS := ss_hot_1v71,ss_cold_1v89,ff_hot_1v71,ff_cold_1v89,sf_typ,fs_typ,ss_cold_rc_low,ff_hot_rc_high

.PHONY: all deps typ corners crossings mismatch sweep-bottom-plate threshold-network phase-edges test unit netlist check-netlist \
        signoff plots clean model model-converge sndr logic flow datasheet path-frequency powerup-slow-ramp

all: test

# A recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Logic netlist
# ------------------------------------------------------------------------------

build/control.json: rtl/control.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(KIT_LIB); read_verilog -sv $<; \
	    hierarchy -top control; flatten -noscopeinfo; opt_clean; write_json $@"

spice/control.spice: build/control.json arete/cellnet.py
	$(PYTHON) -m arete.cellnet $< --top control --kit $(KIT_CELLS) --source rtl/control.sv > $@

netlist: spice/control.spice

check-netlist: build/control.json
	$(PYTHON) -m arete.cellnet $< --top control --kit $(KIT_CELLS) --source rtl/control.sv > build/control.spice
	diff -u spice/control.spice build/control.spice

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Every bench runs the extracted sampler, so each target that runs one builds
# the sampler's GDS first.
typ: deps $(GDS)
	signoff sim $(CONFIG) typ --corner tt

corners: deps $(GDS)
	signoff sim $(CONFIG) corners sampling residue stability startup phases --corner $(CORNERS)
	signoff sim $(CONFIG) threshold --corner $(CORNERS) --samples 20

# Crossings of the supply, temperature and process ranges, and the mismatch run
# of the sampling paths, are recorded in the datasheet, failures too.
crossings: deps $(GDS)
	signoff sim benches/crossings.toml sampling stability threshold startup phases corners \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings; \
	$(PYTHON) -m arete.tables build/crossings/spec/values.csv --source "make crossings" \
	    --title "Rows at the crossings of the specification's ranges, extracted sampler" > doc/crossings.rst

# The Y1 bottom-plate switches at their width and 20% either side; the null of
# the path difference must lie inside the range. Junction areas follow W.
WIDTHS := 19.2 24 28.8

sweep-bottom-plate: deps
	mkdir -p build/sweep
	echo "row,where,value,unit,netlist" > build/sweep/values.csv
	for width in $(WIDTHS); do \
	    awk -v w=$$width '/^xmbp(h|l)(p|n) / {$$7 = "w=" w; $$9 = "as=" 0.29 * w; $$10 = "ad=" 0.29 * w; \
	        $$11 = "ps=" 2 * w + 0.58; $$12 = "pd=" 2 * w + 0.58} {print}' spice/sampler.spice \
	        > build/sweep/sampler_w$$width.spice; \
	    signoff sim benches/sweep.toml sampling --corner $(CORNERS) -D width=$$width \
	        --out build/sweep/w$$width; \
	    tail -n +2 build/sweep/w$$width/spec/values.csv \
	        | sed "s/^\([^,]*\),\([^,]*\),/\1,W=$$width \2,/" >> build/sweep/values.csv; \
	done; \
	$(PYTHON) -m arete.tables build/sweep/values.csv --source "make sweep-bottom-plate" \
	    --title "Path skew against the Y1 bottom-plate width (um), schematic sampler" > doc/sweep_bottom_plate.rst

# The threshold bench drives the phase generator's output cells with the
# generator's own edges at each corner, from this table.
EDGE_CORNERS := $(CORNERS),$(CROSSINGS)

phase-edges: deps $(GDS)
	signoff sim benches/edges.toml phase_edges --corner $(EDGE_CORNERS) -j 3 --out build/phase_edges
	$(PYTHON) -m arete.phase_table collect build/phase_edges --corners $(EDGE_CORNERS) \
	    --source "signoff sim benches/edges.toml phase_edges (make phase-edges)" --out benches/phase_edges.csv

threshold-network: deps $(GDS)
	signoff sim benches/network.toml threshold_network --corner $(CORNERS) --samples 20 -j 3 \
	    --out build/network; \
	$(PYTHON) -m arete.tables build/network/spec/values.csv --source "make threshold-network" --summary \
	    --title "Comparator threshold error in the front end's own networks, extracted sampler" \
	    > doc/threshold_network.rst

# A 100 us supply ramp with RESETB tied high at ss_cold, about 4 CPU hours
powerup-slow-ramp: deps $(GDS)
	signoff sim benches/powerup_slow_ramp.toml powerup_slow_ramp --corner ss_cold --out build/powerup_slow_ramp; \
	$(PYTHON) -m arete.tables build/powerup_slow_ramp/spec/values.csv --source "make powerup-slow-ramp" \
	    --title "Front end from a 100 us supply ramp with RESETB tied high, extracted sampler" > doc/powerup_slow_ramp.rst

mismatch: deps $(GDS)
	signoff sim benches/mismatch.toml sampling capratio --corner tt --samples 10 --out build/mismatch; \
	$(PYTHON) -m arete.tables build/mismatch/spec/values.csv --source "make mismatch" \
	    --title "Sampling paths over 10 mismatch samples at tt, seeds 1 to 10, extracted sampler" > doc/mismatch.rst

# ------------------------------------------------------------------------------
# Model, logic and flow
# ------------------------------------------------------------------------------

# The fit at every corner; the parameters go to the datasheet, and the
# spectrum of the corner with the lowest SNDR is plotted.
model: deps $(GDS)
	signoff sim $(CONFIG) model --corner $(CORNERS) --out build/model
	$(PYTHON) -m arete.datasheet model build/model --out doc

# The model bench with its sampling run repeated at half the refined step and
# a tenth of reltol, which prints how far every sampled value and every fitted
# term moves. CI runs the first setting only.
model-converge: deps $(GDS)
	MODEL_CONVERGE=1 signoff sim $(CONFIG) model --corner $(CORNERS) --out build/model-converge

SNDR_PARAMS ?= tests/cases/model_realistic.txt
SNDR_DIR    ?= build/sndr
MODEL_SV    := model/frontend_model.sv model/sndr_tb.sv

# The C++ is built at -O0: the record runs in well under a second, and this
# saves about a quarter of the compile time.
$(SNDR_DIR)/obj/sndr_tb: $(MODEL_SV)
	mkdir -p $(SNDR_DIR)/obj
	verilator --binary --timing -O1 --build-jobs 1 --top-module sndr_tb -Mdir $(SNDR_DIR)/obj -o sndr_tb \
	    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" $(MODEL_SV)

sndr: deps $(SNDR_DIR)/obj/sndr_tb
	$(SNDR_DIR)/obj/sndr_tb +params=$(SNDR_PARAMS) +seed=1 +samples=1024 +cycles=307 +out=$(SNDR_DIR)/codes.txt
	$(PYTHON) -m arete.spectrum $(SNDR_DIR)/codes.txt --cycles 307 --samples 1024 --plot $(SNDR_DIR)/spectrum.png

logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic bash benches/logic/run.sh

flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/run.sh

# Path difference of the sampling bench at tt, at every input frequency that
# keeps its samples 3/8 of a cycle apart, up to 80 MHz
FREQUENCIES := 3.75e6,13.75e6,23.75e6,33.75e6,43.75e6,53.75e6,63.75e6,73.75e6

path-frequency: deps $(GDS)
	signoff sim $(CONFIG) sampling --corner tt --at fin=$(FREQUENCIES) --out build/pathfreq
	$(PYTHON) -m arete.plots --path-frequency build/pathfreq/spec/values.csv --out doc

# The datasheet, its plots and model tables from the last whole signoff run
# of each configuration (make test or signoff run), and signoff/pending
RUN_NAME ?= the last whole signoff run of this tree

datasheet: deps
	$(PYTHON) -m arete.plots --thresholds build/signoff/frontend/spec/values.csv \
	    --typ build/signoff/frontend/spec/typ/tt/record.txt \
	    --residue build/signoff/frontend/spec/residue/tt/record.txt --out doc
	$(PYTHON) -m arete.datasheet model build/signoff/frontend --out doc
	$(PYTHON) -m arete.datasheet sheet --run build/signoff/frontend --sampler-run build/signoff/sampler \
	    --run-name "$(RUN_NAME)"

signoff: deps $(GDS)
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit: deps check-netlist
	$(PYTHON) -m pytest -q tests

# Both configurations run whole; the drawn sampler's GDS is built first.
test: unit layout
	signoff run signoff/frontend.toml; frontend=$$?; \
	signoff run signoff/sampler.toml; sampler=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	test $$frontend -eq 0 && test $$sampler -eq 0

clean:
	rm -rf build spec

benches/residue_input.inc: arete/residue.py
	$(PYTHON) -m arete.residue --write-input > $@

# ------------------------------------------------------------------------------
# Datasheet plots (from the typ and residue benches at tt)
# ------------------------------------------------------------------------------

plots: deps $(GDS)
	signoff sim $(CONFIG) typ residue --corner tt --out build/plots
	$(PYTHON) -m arete.plots --typ build/plots/spec/typ/tt/record.txt \
	    --residue build/plots/spec/residue/tt/record.txt --out doc

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout extract layout-png caps

# make layout always redraws (the planted layout faults patch the script in a
# copy); the benches' targets build the GDS only where it is missing or older.
DRAW        := magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl < /dev/null

layout:
	$(DRAW)

$(GDS): layout/sampler.tcl
	$(DRAW)

extract: layout
	signoff extract signoff/sampler.toml sampler

layout-png: layout
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
	    view.load_layout('build/gds/sampler.gds'); view.load_layer_props('$(KLAYOUT_LYP)'); \
	    view.max_hier(); view.zoom_fit(); view.save_image('doc/sampler_layout.png', 700, 900)"

# Cs and Cf of each side: the kit's tt MIM value of the drawn units plus the
# extracted wiring capacitance between X1 and the plate net
caps: extract
	@awk '/cap_mim_m3_1/ { for (i = 4; i <= NF; i++) { split($$i, kv, "="); p[kv[1]] = kv[2] } \
	        a = $$2; b = $$3; sub(/__.*/, "", a); sub(/__.*/, "", b); \
	        w = p["w"] - 0.025; l = p["l"] - 0.025; mim[a " " b] += 2.0*w*l + 0.19*2*(w + l) } \
	    /^C/ { a = $$2; b = $$3; sub(/__.*/, "", a); sub(/__.*/, "", b); \
	        wire[a " " b] += $$4*1e15; wire[b " " a] += $$4*1e15 } \
	    END { printf "%-4s %-4s %10s %10s %10s\n", "side", "cap", "mim_fF", "wire_fF", "total_fF"; \
	        for (s = 1; s <= 2; s++) { side = substr("PN", s, 1); \
	            for (c = 1; c <= 2; c++) { cap = substr("SF", c, 1); key = "X1" side " C" cap side; \
	                if (mim[key] == 0) { print "caps: no MIM unit between " key > "/dev/stderr"; exit 1 } \
	                total[cap] = mim[key] + wire[key]; \
	                printf "%-4s C%-3s %10.2f %10.3f %10.2f\n", side, tolower(cap), mim[key], wire[key], total[cap] } \
	            printf "%-4s Cs/Cf %.5f\n", side, total["S"]/total["F"] } }' build/extracted/sampler.spice
