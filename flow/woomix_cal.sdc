# woomix_cal at 25 MHz

create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.05 [get_ports strobe]

# The comparators decide on the strobe, the low half of clk, so their outputs change only after a
# falling edge and settle within 10 ns.
set_input_delay -clock clk -clock_fall -max 10 [get_ports {cmp_i cmp_q}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {cmp_i cmp_q}]

# DAC codes reach the DACs within 5 ns of the rising edge, leaving the IF most of the cycle to settle
set_output_delay -clock clk -max 35 [get_ports {dac_i[*] dac_q[*]}]
set_output_delay -clock clk -min 0 [get_ports {dac_i[*] dac_q[*]}]

# strobe is clk gated, so the timer sees the clock itself reaching a port. An output delay would time
# its falling edge against the next rising one, so a plain bound from clk holds both edges to 5 ns.
set_max_delay 5 -from [get_ports clk] -to [get_ports strobe]
set_min_delay 0 -from [get_ports clk] -to [get_ports strobe]

set_output_delay -clock clk -max 20 [get_ports done]
set_output_delay -clock clk -min 0 [get_ports done]

# rst_n is asynchronous and reaches only the synchronizer. Its wire is bounded, and it has no
# removal check because the second stage absorbs a release near an edge.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
