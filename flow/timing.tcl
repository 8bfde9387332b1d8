# Worst slack of the routed controller at one Liberty corner, for flow/run.sh
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# The SDC takes the waveform from CLOCK_HIGH_NS, and without it would time a 50% clock.
if {![info exists ::env(CLOCK_HIGH_NS)]} {
  error "CLOCK_HIGH_NS is not set"
}
set fall_ns [expr {[lindex [[lindex [get_clocks clk] 0] waveform] 1] * 1e9}]
if {abs($fall_ns - $::env(CLOCK_HIGH_NS)) > 1e-6} {
  error "clk falls at $fall_ns ns, not at $::env(CLOCK_HIGH_NS) ns"
}
report_clock_properties

# Every register must see a clock through the gates, and every endpoint a constraint.
if {![check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
  error "check_setup found an unclocked register or an unconstrained endpoint"
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_clock_latency -clock clk
report_check_types -max_slew -max_capacitance -min_pulse_width -violators

set report [open $::env(REPORT) w]
puts $report [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts $report [format "hold_slack_ns = %.4f" [worst_slack -min]]
close $report
