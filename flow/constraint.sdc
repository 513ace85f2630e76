current_design adc_logic

set period 31.25
create_clock -name clk -period $period [get_ports clk]
# the clock comes from the bench into a short tree
set_clock_uncertainty 0.1 [get_clocks clk]

# comp settles 28 ns after the rising edge that precedes its strobe
set_input_delay 28 -clock clk [get_ports comp]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports rst_n]

# switch gates move within 3 ns of their clock edge, of which the cells' input buffers and
# drivers take 0.5 ns, so every output is due 2.5 ns after its edge
set logic_budget 2.5
set_output_delay [expr {$period - $logic_budget}] -clock clk [get_ports {d* valid track p_* n_*}]
set_output_delay [expr {$period - $logic_budget}] -clock clk -clock_fall [get_ports {az strobe}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
