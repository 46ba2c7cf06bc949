set platform_dir $::env(PLATFORM_DIR)
set results $::env(FLOW_RESULTS)
set output [open $::env(STA_REPORT) w]

# LAYOUT AND LIBRARIES
read_db $results/6_final.odb
define_corners typ slow fast
read_liberty -corner typ $platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner slow $platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# PARASITICS
# The platform has one set of extraction rules, so its resistance and capacitance are scaled
# 11% up for the slow corner and 11% down for the fast one. adjust_rc scales from the extracted
# values, not from the last adjustment, and a second extraction would keep the old factor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform_dir/rcx_patterns.rules
foreach {corner factor} {typ 1.0 slow 1.11 fast 0.89} {
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  write_spef $results/final_$corner.spef
}
foreach corner {typ slow fast} {
  read_spef -corner $corner $results/final_$corner.spef
}

# CONSTRAINTS
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# DECISION INTO THE TRIAL REGISTER
# The trial register takes dp at the same edge of done that the decision raises, and the
# comparator's completion detector holds done at least 1.0 ns behind dp and dn at its pins. An
# arrival 99 ns after an edge of done, 1.0 ns before the next, stands for that same edge. With
# this bound in the SDC, or as a setup multicycle of 0, OpenSTA crashed in the placer's timing
# repair, so only this session applies it and the flow does not optimize the path for it.
set_input_delay -clock done -max 99.0 -add_delay [get_ports {dp dn}]

# LATCH GATE
# OpenSTA infers no gating check on the cell that gates the comparator clock, so a data check
# holds the enable to change only after clk has risen at that cell. Data checks are zero-cycle,
# which puts the capture a period before the launch; two cycles of setup bring the hold check
# back to the launching edge. The other side of the window (settled before clk falls) has half
# a period and is left unchecked. Synthesis merges the gate with the asynchronous latch term,
# so the gate is the cell in the fan-in of latch with a pin on clk's tree and another pin within
# two levels of latch_enable's flop.
set enable_nets [get_nets -quiet {*latch_enable}]
if { [llength $enable_nets] != 1 } {
  error "expected one latch_enable net, found [llength $enable_nets]"
}
set enable_flop [get_full_name [get_cells -of_objects \
  [get_pins -of_objects $enable_nets -filter "direction == output"]]]
set gate ""
foreach cell [get_fanin -to [get_ports latch] -flat -only_cells] {
  if { [get_full_name $cell] eq "" } {
    continue
  }
  set clock_pin ""
  set enable_pin ""
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    set net [get_nets -quiet -of_objects $pin]
    if { $net eq "" } {
      continue
    }
    set net_name [get_full_name $net]
    if { $net_name eq "clk" || [string match {clknet_*_clk} $net_name] } {
      set clock_pin $pin
    } else {
      foreach source [get_fanin -to $pin -flat -only_cells -levels 2] {
        if { [get_full_name $source] eq $enable_flop } {
          set enable_pin $pin
        }
      }
    }
  }
  if { $clock_pin ne "" && $enable_pin ne "" } {
    if { $gate ne "" } {
      error "more than one gate of clk and latch_enable drives latch"
    }
    set gate $cell
    set_data_check -rise_from $clock_pin -to $enable_pin -hold 0.0
    set gate_clock [get_full_name $clock_pin]
    set gate_enable $enable_pin
  }
}
if { $gate eq "" } {
  error "no gate of clk and latch_enable drives latch"
}
set enable_pin $gate_enable
set enable_name [get_full_name $enable_pin]
set_multicycle_path -setup 2 -to $enable_pin
puts "latch gate: [get_full_name $gate], clock $gate_clock, enable $enable_name"
check_setup -verbose

# SLACK
foreach corner {slow fast} {
  foreach {figure delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $figure paths at the $corner corner"
    }
    foreach path $paths {
      set slack [get_property $path slack]
      set endpoint [get_full_name [get_property $path endpoint]]
      puts $output "slack $corner $figure $slack $endpoint"
    }
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format full_clock_expanded
  }
}

# POWER
# Activity comes from the logic testbench's conversions, dumped with the testbench's own inputs.
# The asynchronous testbench's dump annotates the same pins and replaces the first one's figures.
# done's clock would clock its tree at the timing bound's 10 MHz, so it is removed and done's
# tree takes the activity of its port from the dumps, eight rising edges a conversion in both
# modes, because the completion detector answers every decision.
delete_clock [get_clocks done]
read_vcd -scope sar_ctrl_tb/dut $::env(ACTIVITY_VCD)
report_power -scene typ
lassign [sta::design_power [sta::find_scene typ]] internal switching leakage total
puts $output "power typ $internal $switching $leakage $total"

read_vcd -scope sar_ctrl_async_tb/dut $::env(ASYNC_ACTIVITY_VCD)
report_power -scene typ
lassign [sta::design_power [sta::find_scene typ]] internal switching leakage total
puts $output "async_power typ $internal $switching $leakage $total"

close $output
