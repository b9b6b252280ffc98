# ------------------------------------------------------------------------------
# config.mk    Stock OpenROAD flow settings of the logic
# ------------------------------------------------------------------------------

ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = frontend_logic
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ROOT)/rtl/control.sv $(ROOT)/rtl/output_register.sv $(ROOT)/rtl/frontend_logic.sv
export SDC_FILE      = $(ROOT)/flow/constraint.sdc

export ABC_CLOCK_PERIOD_IN_PS = 50000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA          = 0 0 110 110
export CORE_AREA         = 10 10 100 100
export PLACE_DENSITY     = 0.35

# The phase generator's kit cells carry its edge timing, so the flow must not
# buffer the ports that they drive or take from.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------------------

export NUM_CORES           = 1
export SKIP_REPORT_METRICS = 1

# Every synthesised register is mapped to one flip-flop type, because each
# further type adds about 20 s of pin access. The control's own flip-flops
# are kit cells as written.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfbb* sky130_fd_sc_hd__dfrbp_2 sky130_fd_sc_hd__dfrt* \
                         sky130_fd_sc_hd__dfsb* sky130_fd_sc_hd__dfst* sky130_fd_sc_hd__dfx* \
                         sky130_fd_sc_hd__edf*

# Pin access of the flip-flops takes most of the run, so detailed routing
# reuses the access points that global routing stored in the database.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
