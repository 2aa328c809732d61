# March C- controller constraints

current_design march_bist

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port budgets: mem_q 5 ns after the edge (the macro's access time), rst_n and start 4 ns, every output 4 ns before the next edge, every minimum 0.
set inputs [get_ports {rst_n start}]
set read_data [get_ports {mem_q[*]}]
set_input_delay -clock clk -max [expr {0.20 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $read_data
set_input_delay -clock clk -min 0.0 $read_data
set_output_delay -clock clk -max [expr {0.20 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $inputs $read_data]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
