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

# LATCH GATE
# OpenSTA infers no gating check on the inverted-input cell that gates the comparator clock, so
# a data check holds the enable to change only after clk has risen at that cell. Data checks
# are zero-cycle, which puts the capture a period before the launch; two cycles of setup bring
# the hold check back to the launching edge. The other side of the window (settled before clk
# falls) has half a period and is left unchecked.
set fanin_names {}
foreach cell [get_fanin -to [get_ports latch] -flat -only_cells] {
  lappend fanin_names [get_full_name $cell]
}
set gate ""
foreach load [get_pins -of_objects [get_nets latch_enable] -filter "direction == input"] {
  if { [lsearch -exact $fanin_names [get_full_name [get_cells -of_objects $load]]] >= 0 } {
    set gate [get_cells -of_objects $load]
    set enable_pin $load
  }
}
if { $gate eq "" } {
  error "no gate of latch_enable drives latch"
}
set enable_name [get_full_name $enable_pin]
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if { [get_full_name $pin] ne $enable_name } {
    set_data_check -rise_from $pin -to $enable_pin -hold 0.0
  }
}
set_multicycle_path -setup 2 -to $enable_pin
puts "latch gate: [get_full_name $gate], enable $enable_name"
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
read_vcd -scope sar_ctrl_tb/dut $::env(ACTIVITY_VCD)
report_power -scene typ
lassign [sta::design_power [sta::find_scene typ]] internal switching leakage total
puts $output "power typ $internal $switching $leakage $total"

close $output
