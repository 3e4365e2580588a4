set results $::env(FLOW_RESULTS)

read_liberty $::env(CORNER_LIB)
read_verilog $results/6_final.v
link_design coqslope_ctrl
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# CHECKS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# With no constrained path the slack comes back as a huge number, never as a figure
foreach {name path} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$path]
  if { abs($slack) > 1e6 } {
    error "no constrained $path path"
  }
  puts "$name = [format %.3f $slack]"
}
