current_design element_control

# the platform reads clk_period to set the abc target
set clk_period 20.0
set io_delay [expr {0.25 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set data_inputs [get_ports {strobe addr[*] id[*] data[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk $outputs

# rst_n is timed as an ordinary input so that the recovery and removal checks on
# the synchroniser keep a bound. The two stages make its release synchronous.
set_input_delay $io_delay -clock clk [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
