current_design heastep_sequencer

set clk_period 10.0

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set register_inputs [get_ports {RST_N EN FORCE_HIGH}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $register_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {DECISION[*]}]

# an sg13g2_buf_2 or sg13g2_inv_2 input in the analog core, and the wire to it
set_load -pin_load 0.003 $outputs
set_load -wire_load 0.015 $outputs

# The port budgets count from CLK at the pin rather than from the tree, because the analog
# core's track and strobe gates take CLK from that same pin.

# chip registers on CLK
set_input_delay -clock CLK -max 2.5 $register_inputs
set_input_delay -clock CLK -min 0.2 $register_inputs

# The core's steering holds each decision from 3 ns after the falling edge that strobes it at the
# latest, until STROBE_EN falls after the edge that ends the conversion.
set_input_delay -clock CLK -clock_fall -max 3.0 [get_ports {DECISION[*]}]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports {DECISION[*]}]

# The array, the preamplifier modes and the strobe enable must settle 3.5 ns before the
# falling edge that strobes the comparator. They must also hold until CLK has risen,
# because the track and strobe gates combine them with the inverted clock.
set_output_delay -clock CLK -clock_fall -max 3.5 $outputs
set_output_delay -clock CLK -min 0.0 -add_delay $outputs
