# hak24e_ctrl at the 100 MHz reference clock
current_design hak24e_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# The request is asynchronous and enters through the two-stage synchroniser.
set_false_path -from [get_ports request]
