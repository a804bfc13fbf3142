# TAMIS controller constraints

# Conversion clock, 16 MHz; registers use both edges
set clk_period 62.5
set half_period [expr {$clk_period / 2.0}]
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation, on cell and net delays
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Host inputs, launched on the rising edge: every input but the clock and the comparator's
set comparator_inputs [get_ports {q meta}]
set host_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[lsearch -exact $comparator_inputs $port] < 0} {
    lappend host_inputs $port
  }
}
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $host_inputs
set_input_delay -min 0.0 -clock clk $host_inputs

# Comparator inputs
# q and meta settle 2 ns before the falling edge that takes them, after the longest Td and the
# detector's capture. They change again only once the comparator resets, after clkc falls.
set_input_delay -max [expr {$half_period - 2.0}] -clock clk $comparator_inputs
set_input_delay -min 0.3 -clock clk -clock_fall -add_delay $comparator_inputs

# Analog controls settle within 5 ns of the falling edge, ahead of the array's settling in the low half
set analog_outputs [get_ports {smp clkc tdsel[*] swp[*] swn[*] dithp dithn pd}]
set_output_delay -max [expr {$half_period - 5.0}] -clock clk $analog_outputs
set_output_delay -min 0.0 -clock clk $analog_outputs

# Host outputs, taken on the next rising edge: every other output
set host_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact $analog_outputs $port] < 0} {
    lappend host_outputs $port
  }
}
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs
