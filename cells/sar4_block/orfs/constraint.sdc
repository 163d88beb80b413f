# SAR logic clock: 12.02 MHz (83.2 ns, cells/sar4/README.md timing budget)
current_design sar4
set clk_period 83.2
create_clock -name clk -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * 0.2] -clock clk $non_clock_inputs
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
