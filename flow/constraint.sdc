# Conversion control constraints

current_design control

# Clock
set clk_period 67.5676
set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# The analog blocks on either side of the logic run from the same clk, and a fifth of the period is left to each of them.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
