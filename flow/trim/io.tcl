# ==============================================================================
# io.tcl : pin sides of the trim logic
# ==============================================================================

# The trim codes and Q face the macro's column edge, the fuses come in from
# below, the code port leaves to the right, and the clock, reset, mode and
# done pins sit on the left.
set_io_pin_constraint -pin_names [get_ports {tc* q*}] -region top:*
set_io_pin_constraint -pin_names [get_ports {code*}] -region right:*
set_io_pin_constraint -pin_names [get_ports {fuse*}] -region bottom:*
set_io_pin_constraint -pin_names [get_ports {clk rst_n trim_en done}] -region left:*
