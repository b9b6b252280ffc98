#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Logic testbench and reset test in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name a work folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
cells=$kit/verilog
work=$SIGNOFF_DIR
params=tests/cases/model_ideal.txt
model=model/frontend_model.sv
rtl="rtl/control.sv rtl/output_register.sv rtl/frontend_logic.sv"

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools and inputs
# ------------------------------------------------------------------------------

for tool in yosys sta iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in $rtl $model $params $liberty $cells/primitives.v $cells/sky130_fd_sc_hd.v; do
    [ -f "$file" ] || fail "$file not found"
done
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Synthesis into kit cells
# ------------------------------------------------------------------------------

# The control is already kit cells and is kept as written.
TMPDIR=/tmp yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $liberty
    read_verilog -sv $rtl
    hierarchy -check -top frontend_logic
    synth -top frontend_logic
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean
    write_verilog -noattr $work/frontend_logic.v" \
    || fail "synthesis failed, see $work/yosys.log"

# ------------------------------------------------------------------------------
# Typical cell delays
# ------------------------------------------------------------------------------

cat > "$work/sdf.tcl" << EOF
read_liberty $liberty
read_verilog $work/frontend_logic.v
link_design frontend_logic
write_sdf -divider . -include_typ -digits 4 -no_timestamp $work/sta.sdf
EOF
sta -no_init -exit "$work/sdf.tcl" > "$work/sta.log" 2>&1 || fail "sta failed, see $work/sta.log"
[ -s "$work/sta.sdf" ] || fail "sta wrote no SDF, see $work/sta.log"

# Icarus takes IOPATH delays only. The wires carry none, so the INTERCONNECT
# entries, the operating-condition header and the empty top cell are dropped.
awk '
    /INTERCONNECT|VOLTAGE|PROCESS|TEMPERATURE/ { next }
    /^ \(CELL$/ || /^\)$/ { if (keep) printf "%s", cell; cell = ""; keep = 0 }
    /^ \(CELL$/ { cell = $0 "\n"; next }
    cell != "" { cell = cell $0 "\n"; if ($0 ~ /IOPATH/) keep = 1; next }
    { print }' "$work/sta.sdf" > "$work/frontend_logic.sdf"
grep -q IOPATH "$work/frontend_logic.sdf" || fail "no cell delay in $work/frontend_logic.sdf"

# ------------------------------------------------------------------------------
# Compile and run both benches
# ------------------------------------------------------------------------------

# No define is given, so the cell models are the timing views, whose specify
# paths take the SDF delays.
for bench in logic_tb reset_tb; do
    iverilog -g2012 -gspecify -I benches/logic -s "$bench" -o "$work/$bench.vvp" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$work/frontend_logic.v" \
        "$model" "benches/logic/$bench.sv" > "$work/$bench.compile.log" 2>&1 \
        || fail "$bench does not compile, see $work/$bench.compile.log"
    vvp -n "$work/$bench.vvp" +params="$params" +sdf="$work/frontend_logic.sdf" \
        > "$work/$bench.log" 2>&1 || fail "$bench failed, see $work/$bench.log"
    if grep -q 'SDF ERROR' "$work/$bench.log"; then
        fail "$bench could not annotate its delays, see $work/$bench.log"
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

grep -v 'SDF WARNING' "$work/logic_tb.log" | grep -v '\$finish called' || true
grep -v 'SDF WARNING' "$work/reset_tb.log" | grep -v '\$finish called' || true
grep -Eq '^failures = [0-9]+$' "$work/logic_tb.log" || fail "logic_tb printed no failures figure"
grep -Eq '^unknown_outputs = [0-9]+$' "$work/reset_tb.log" || fail "reset_tb printed no unknown_outputs figure"
