# Decimator timing in the 1.2 V system
current_design sinc3

set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports of a small block
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator's dout changes within 20 ns of the p1 rise, which trails clk by the clock
# generator's delay, so we allow 40 ns after the clk rise. The decimator takes it on the fall.
set_input_delay -clock clk -max 40.0 [get_ports bit_in]
set_input_delay -clock clk -min 2.0 [get_ports bit_in]

# rst_n is asynchronous and the RTL takes its release through two flops, so the port keeps
# only a bound on its delay to them and no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd and osr are asynchronous too and meet only their synchronisers' first flops, so they get
# the same bound.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {pd osr[*]}]
set_false_path -hold -from [get_ports {pd osr[*]}]

# The word goes to a register on clk elsewhere on the chip
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
