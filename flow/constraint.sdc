# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the front-end logic
# ------------------------------------------------------------------------------

set clk_period 50.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name CK -period $clk_period [get_ports CK]
set_clock_transition 0.1 [get_clocks CK]

# DCLK is LAT1 taken at each CK fall, so it rises at one fall and falls at the
# next. Its latency runs through its own register to the port.
create_generated_clock -name DCLK -source [get_ports CK] -edges {2 4 6} [get_ports DCLK]

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

# Each comparator decides after its strobe rises, and its strobe follows a CK
# rise: LAT1 by the divider and one gate, LAT2 by the divider, two gates and a
# delay buffer. Assumed: the decision is settled 0.5 ns (fast) to 8 ns (slow)
# after that CK rise, and is held for the rest of the conversion.
set decisions [get_ports {D1H D1HB D1L D1LB D2H D2HB D2L D2LB}]
set_input_delay  -clock CK -max 8.0 $decisions
set_input_delay  -clock CK -min 0.5 $decisions
set_input_transition 0.2 $decisions
set_input_transition 0.1 [get_ports RESETB]

# RESETB is asynchronous to CK, and the conversions in flight at its release
# are discarded.
set_false_path -from [get_ports RESETB]

# ------------------------------------------------------------------------------
# Output word
# ------------------------------------------------------------------------------

# The back end takes DOUT at the DCLK rise: 2 ns setup and 1 ns hold at its
# registers, wiring included.
set word [get_ports {DOUT[*]}]
set_output_delay -clock DCLK -max  2.0 $word
set_output_delay -clock DCLK -min -1.0 $word

# DOUT changes only at the CK fall that ends DCLK, half a DCLK period from the
# rises on either side. Timing assumes a change at every CK fall and pairs it
# with the DCLK rise of the same fall, so that hold check is removed.
set_false_path -hold -to $word

# ------------------------------------------------------------------------------
# Pin loads (pF), gate estimates of the analog blocks
# ------------------------------------------------------------------------------

set_load 0.250 [get_ports {Q3P Q2F Q2FB}]
set_load 0.100 [get_ports {Q1 Q1B Q1P Q2 Q2B Q2P Q4 Q4B}]
set_load 0.040 [get_ports {Q3 Q3B LAT1 LAT2}]
set_load 0.030 [get_ports {QZ E1P E1PB E1Z E1ZB E1M E1MB E2P E2PB E2Z E2ZB E2M E2MB}]
set_load 0.050 [get_ports {RST RSTB}]
set_load 0.010 [get_ports {D1[*] D2[*] DOUT[*] DCLK}]

# ------------------------------------------------------------------------------
# Phase generator kept as placed
# ------------------------------------------------------------------------------

# The phase generator's edges are set by its cells and their wiring (delay
# buffer chains, sized drivers), so none of its cells is resized, removed or
# buffered around. The phase outputs are combinational from CK and are timed
# in the transistor benches, not here. Only OpenROAD knows set_dont_touch,
# and its database keeps the marks for the later steps.
if {[info commands set_dont_touch] ne ""} {
    set control_cells [get_cells u_control.*]
    set_dont_touch $control_cells
    set_dont_touch [get_nets -of_objects [get_pins -of_objects $control_cells]]
}
