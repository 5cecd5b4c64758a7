current_design sadtrim_logic

set clk_period 100.0
set io_delay 20.0

create_clock -name clk -period $clk_period [get_ports clk]

# outputs captured by the falling edge
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay [expr $clk_period / 2.0] -clock clk [all_outputs]
# The retiming latches open their masters on the same rising edge that launches these outputs, and
# an output that changes before their slaves have closed races through. It must hold for 0.5 ns.
set_output_delay -min -0.5 -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
