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
set array_inputs [get_ports {DH[*] DL[*] B9}]
set outputs [all_outputs]
set step_outputs [get_ports {STEP[*]}]
set other_outputs [get_ports {SAMPLE EN_LOW EN_HIGH STROBE_EN B[*] D[*] DONE}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $register_inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $array_inputs

# an sg13g2_buf_2 or sg13g2_inv_2 input in the analog core, and the wire to it
set_load -pin_load 0.003 $outputs
set_load -wire_load 0.015 $outputs

# The port budgets count from CLK at the pin rather than from the tree, because the analog
# core's track and strobe gates take CLK from that same pin.

# chip registers on CLK
set_input_delay -clock CLK -max 2.5 $register_inputs
set_input_delay -clock CLK -min 0.2 $register_inputs

# The core's steering sets each step's halves, or B9, from 3 ns after the falling edge that strobes
# it at the latest, and holds them until STROBE_EN falls after the edge that ends the conversion.
set_input_delay -clock CLK -clock_fall -max 3.0 $array_inputs
set_input_delay -clock CLK -clock_fall -min 0.0 $array_inputs

# Only the edge that ends step 9 registers D, and the halves are set in steps 1 to 8, so they
# have settled by 3 ns after the falling edge of step 8, two rising edges before that read.
# B9 is set in step 9 and keeps the single-cycle check.
set_multicycle_path -setup 2 -from [get_ports {DH[*] DL[*]}]
set_multicycle_path -hold 1 -from [get_ports {DH[*] DL[*]}]

# The array, the preamplifier modes and the strobe enable must settle 3.5 ns before the
# falling edge that strobes the comparator. They must also hold until CLK has risen,
# because the track and strobe gates combine them with the inverted clock.
set_output_delay -clock CLK -clock_fall -max 3.5 $outputs
set_output_delay -clock CLK -min 0.0 -add_delay $other_outputs

# The core's steering still passes a decision to the step that STEP announces for a short time
# after CLK rises, so STEP must change no earlier than 0.15 ns after CLK at the pin. The minimum
# output delay is negative because it sets a hold requirement of 0.15 ns that way; a positive one
# would relax the hold check instead.
set_output_delay -clock CLK -min -0.15 -add_delay $step_outputs
