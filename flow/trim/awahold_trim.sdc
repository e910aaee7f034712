# ==============================================================================
# awahold_trim.sdc : constraints of the trim logic at 100 MHz
# ==============================================================================

current_design awahold_trim

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The macro has no timing view, so Q is taken as valid 4 ns after CLK (its
# access budget with margin). Its earliest change is not characterised, so
# hold is checked against the clock edge itself.
set_input_delay -clock clk -max 4.0 [get_ports q*]
set_input_delay -clock clk -min 0.0 [get_ports q*]

# mode, reset release and fuses
set control [get_ports {trim_en rst_n fuse*}]
set_input_delay -clock clk -max 2.0 $control
set_input_delay -clock clk -min 0.0 $control

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# TC leaves its registers on the falling edge and must settle in the trim
# banks before the amplifiers fire on the next rising edge.
set_output_delay -clock clk -max 1.0 [get_ports tc*]
set_output_delay -clock clk -min 0.0 [get_ports tc*]

# code port and done, read by the tester
set_output_delay -clock clk -max 2.0 [get_ports {code* done}]
set_output_delay -clock clk -min 0.0 [get_ports {code* done}]
