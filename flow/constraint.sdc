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
# asynchronous to clk, so each keeps a bound on its delay and has no hold check. async_en is a
# static pin taken at the two edges that release the reset, and it gets the same bound.
set_input_delay -clock clk 0.0 [get_ports {en test async_en}]
set_max_delay 100.0 -ignore_clock_latency -from [get_ports {en test async_en}]
set_false_path -hold -from [get_ports {en test async_en}]

# LATCH CLOCK
# latch is clk inverted and gated, forwarded to the comparator. It is a generated clock on its
# port and gets no output delay.
create_generated_clock -name latch -source [get_ports clk] -divide_by 1 -invert [get_ports latch]

# LATCH GATE
# The clocked comparator clock comes from the kit gate clocked.latch_gate, which clock tree
# synthesis balances as a sink, so its clk pin can lag the enable's flop. OpenSTA infers no
# gating check on that cell, so a data check holds the enable to change only after clk has
# risen at the gate, and the flow repairs it with the other hold paths. Data checks are
# zero-cycle, and two cycles of setup bring the hold check back to the launching edge. The
# gate is absent before synthesis.
if { [llength [get_cells -quiet clocked.latch_gate]] == 1 } {
  set_data_check -rise_from [get_pins clocked.latch_gate/A] -to [get_pins clocked.latch_gate/B_N] -hold 0.0
  set_multicycle_path -setup 2 -to [get_pins clocked.latch_gate/B_N]
}

# ARRAY AND SAMPLER DRIVERS
# code, sample and top_rst must reach the drivers within 250 ns of the rising edge, which leaves
# the array its 200 ns of settling before the comparator decides on the falling edge.
set driven_outputs [get_ports {sample top_rst code[*] data[*] valid decision}]
set_output_delay -clock clk -max 750.0 $driven_outputs
set_output_delay -clock clk -min 0.0 $driven_outputs

# ASYNCHRONOUS DECISIONS
# done clocks the trial register and the count of decisions. A decision cycle is a settling
# delay of a few hundred ns plus the comparator's decision and reset, so a period of 100 ns
# bounds done conservatively. dp and dn hold the decision before done rises and keep it until
# the next decision, at least a settling delay later. The trial register takes dp at the edge of
# done that the decision raises, which the final timing session checks (flow/final_sta.tcl).
create_clock -name done -period 100.0 [get_ports done]
set_clock_uncertainty -setup 0.2 [get_clocks done]
set_clock_uncertainty -hold 0.05 [get_clocks done]
set_input_delay -clock done -max 0.0 -add_delay [get_ports {dp dn}]
set_input_delay -clock done -min 50.0 -add_delay [get_ports {dp dn}]

# clk and done have no phase relation. arm, which releases the trial register, and the word
# that the tenth clock takes from it each get 100 ns to cross: the first decision cannot
# complete before a settling delay after arm rises, and the last completes 4 us before the
# tenth clock. The crossings have no hold check.
set_max_delay 100.0 -from [get_clocks clk] -to [get_clocks done]
set_max_delay 100.0 -from [get_clocks done] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks done]
set_false_path -hold -from [get_clocks done] -to [get_clocks clk]

# HANDSHAKE OUTPUTS
# The next trial, the fall of go and the fall of wake must leave within 10 ns of done rising.
# That is far inside the settling delay, which go restarts only after the comparator has reset.
# go rises again from done's fall, which only adds to the decision time, so it is left out.
# These ports get no hold check, since their loads are asynchronous. Each port is timed
# against the clock that launches it, and the comparator's inputs against the clock that
# takes them in each mode.
set_output_delay -clock clk -max 750.0 [get_ports {go wake}]
set_output_delay -clock clk -min 0.0 [get_ports {go wake}]
set_output_delay -clock done -max 90.0 -add_delay [get_ports {code[*] go wake}]
set_false_path -fall_from [get_clocks done] -to [get_ports go]
set_false_path -from [get_clocks done] -through [get_ports {code[*] go wake}] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -through [get_ports {code[*] go wake}] -to [get_clocks done]
set_false_path -from [get_clocks clk] -through [get_ports {dp dn}] -to [get_clocks done]
set_false_path -from [get_clocks done] -through [get_ports {dp dn}] -to [get_clocks clk]

# settled reaches latch through one gate. latch is the source of a generated clock, so OpenSTA
# finds no path for this bound and the gate's delay is not checked.
set_input_delay -clock done 0.0 [get_ports settled]
set_max_delay 10.0 -from [get_ports settled] -to [get_ports latch]
