current_design sadtrim_logic

set clk_period 100.0
set io_delay 20.0

create_clock -name clk -period $clk_period [get_ports clk]

# every input comes from a buf_2 on dvdd, fed with 1 ns edges
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  -input_transition_rise 1.0 -input_transition_fall 1.0 [all_inputs]

# outputs captured by the falling edge
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay [expr $clk_period / 2.0] -clock clk [all_outputs]
# The retiming latches open their masters on the rising edge that launches these outputs, so each
# output must hold until their slaves have closed and 0.5 ns beyond. The slaves close at most 0.274 ns
# after the clk pin in the function bench (ss_cold, avdd 1.62 V), and the row latch_slave_close holds
# that under 0.3 ns. The clock tree's insertion delay meets this, not delay gates.
set_output_delay -min -0.8 -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
