# ------------------------------------------------------------------------------
# Makefile    arete-sampler builds, benches and tests
# ------------------------------------------------------------------------------

PYTHON   ?= python3
CONFIG   := signoff/frontend.toml
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CORNERS  := tt,ss_cold,ff_hot
CROSSINGS := ss_hot_1v71,ss_cold_1v89,ff_hot_1v71,ff_cold_1v89,sf_typ,fs_typ,ss_cold_rc_low,ff_hot_rc_high

.PHONY: all deps typ corners crossings mismatch test unit netlist check-netlist signoff plots clean

all: test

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

typ: deps
	signoff sim $(CONFIG) typ --corner tt

corners: deps
	signoff sim $(CONFIG) corners sampling residue stability startup phases --corner $(CORNERS)
	signoff sim $(CONFIG) threshold --corner $(CORNERS) --samples 20

# Crossings of the supply, temperature and process ranges, and the mismatch run
# of the sampling paths, are recorded in the datasheet, failures too.
crossings: deps
	signoff sim benches/crossings.toml sampling stability threshold startup phases corners \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings; \
	$(PYTHON) -m arete.tables build/crossings/spec/values.csv --source "make crossings" \
	    --title "Rows at the crossings of the specification's ranges" > doc/crossings.rst

mismatch: deps
	signoff sim benches/mismatch.toml sampling capratio --corner tt --samples 10 --out build/mismatch; \
	$(PYTHON) -m arete.tables build/mismatch/spec/values.csv --source "make mismatch" \
	    --title "Sampling paths over 10 mismatch samples at tt, seeds 1 to 10" > doc/mismatch.rst

signoff: deps
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit: deps check-netlist
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

benches/residue_input.inc: arete/residue.py
	$(PYTHON) -m arete.residue --write-input > $@

# ------------------------------------------------------------------------------
# Datasheet plots (from the typ and residue benches at tt)
# ------------------------------------------------------------------------------

plots: deps
	signoff sim $(CONFIG) typ residue --corner tt --out build/plots
	$(PYTHON) -m arete.plots --typ build/plots/spec/typ/tt/record.txt \
	    --residue build/plots/spec/residue/tt/record.txt --out doc
