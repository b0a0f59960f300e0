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

# Power-down release
# PD is released asynchronously to clk, so only its path into the synchroniser's first flop, which may go
# metastable, is false. Its path into the second flop and the paths from the synchronised clear stay timed.
# The tie cell of the first flop's constant input is named after the flop, so only cells with a clock pin count.
proc synchroniser_flop {name} {
  set flops {}
  foreach cell [get_cells "sequencer.synchroniser.$name*"] {
    foreach pin [get_pins -of_objects $cell] {
      if {[get_property $pin is_register_clock]} {
        lappend flops $cell
        break
      }
    }
  }
  if {[llength $flops] != 1} {
    error "constraint.sdc: found [llength $flops] flops named sequencer.synchroniser.$name instead of one"
  }
  return [lindex $flops 0]
}

set_false_path -from [get_ports pd] -to [synchroniser_flop stage]
