current_design sadtrim_logic

set clk_period 100.0
set io_delay 20.0

create_clock -name clk -period $clk_period [get_ports clk]

# outputs captured by the falling edge
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay [expr $clk_period / 2.0] -clock clk [all_outputs]
set_load 0.005 [all_outputs]
