# The controller's clock gates drive their flops directly, and clk reaches only first_cycle, the
# precharge_off latch and two of the gates, so the flow's clock tree step builds nothing. ORFS has
# no switch to leave the step out, so its tree builder is replaced here, ahead of the call in
# cts.tcl. Hold repair still runs.
rename clock_tree_synthesis {}
proc clock_tree_synthesis {args} {
  puts "no_tree.tcl: no clock tree built, the RTL's clock gates drive their flops"
}
