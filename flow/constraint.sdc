current_design sar_ctrl

# CLOCK
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# COMPARATOR
# The comparator decides within 50 ns of the falling edge that starts latch, so dp and dn are
# launched from the falling edge of clk.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports {dp dn}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {dp dn}]

# TESTER
set_input_delay -clock clk -max 200.0 [get_ports scan_in]
set_input_delay -clock clk -min 0.0 [get_ports scan_in]

# ASYNCHRONOUS INPUTS
# en clears the reset synchronizer and test enters through its own two flops. Both are
# asynchronous to clk, so each keeps a bound on its delay and has no hold check.
set_input_delay -clock clk 0.0 [get_ports {en test}]
set_max_delay 100.0 -ignore_clock_latency -from [get_ports {en test}]
set_false_path -hold -from [get_ports {en test}]

# LATCH CLOCK
# latch is clk inverted and gated, forwarded to the comparator. It is a generated clock on its
# port and gets no output delay.
create_generated_clock -name latch -source [get_ports clk] -divide_by 1 -invert [get_ports latch]

# ARRAY AND SAMPLER DRIVERS
# code, sample and top_rst must reach the drivers within 250 ns of the rising edge, which leaves
# the array its 200 ns of settling before the comparator decides on the falling edge.
set driven_outputs [get_ports {sample top_rst code[*] data[*] valid decision}]
set_output_delay -clock clk -max 750.0 $driven_outputs
set_output_delay -clock clk -min 0.0 $driven_outputs
