# intwordlinesram controller at 200 MHz
set period 5.0

# duty cycle
# The clock may be 45 to 55% high, and each end shortens one of the half periods by 0.25 ns. P&R
# sees a 50% clock with that 0.25 ns as setup uncertainty between opposite edges only, so the
# repair works on the half-period paths of both ends at once. flow/timing.tcl then sets
# CLOCK_HIGH_NS to time the routed block at each end with its own waveform and no extra uncertainty.
set duty_step [expr {0.05 * $period}]
if {[info exists ::env(CLOCK_HIGH_NS)]} {
  set high $::env(CLOCK_HIGH_NS)
  set duty_uncertainty 0
} else {
  set high [expr {$period / 2}]
  set duty_uncertainty $duty_step
}
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]
if {$duty_uncertainty > 0} {
  set_clock_uncertainty -setup $duty_uncertainty -rise_from clk -fall_to clk
  set_clock_uncertainty -setup $duty_uncertainty -fall_from clk -rise_to clk
}

# inputs
# The benches change every input half a period before the sampling rising edge and hold it half
# a period after, so both checks see the same window. Delays count from the clk pin, as in the
# benches, so the clock tree's insertion delay counts against the design.
set synchronous [get_ports {cs we addr[*] din[*] rcode[*] wcode[*] pd}]
set_input_delay -clock clk [expr {$period / 2}] $synchronous
set_input_transition 0.1 [all_inputs]

# reset
# rst_n is released only while the clock is stopped, as in every bench, so it is timed as a bound
# on its release rather than against a clock edge.
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# asleep clears the code, write_access and half_q through their reset. It changes only at an edge
# where accept is low, and the load gate passes no edge then, so the removal check against that
# edge cannot occur. The check is declared false for write_access and half_q, so that hold repair
# puts no delay cell on asleep for them, and is kept for the code flops, which meet it. Recovery
# against the next edge is still timed.
set_false_path -hold -from [get_cells asleep*] -to [get_cells {write_access* half_q*}]

# write_access changes only at an accepting edge, where precharge_off is low, and sae can first
# rise at the next rising edge, where first_cycle falls. Its half-period check against the falling
# edge between them cannot happen, and the check against that rising edge is still made.
set_false_path -setup -from [get_cells write_access*] -through [get_pins sae_buffer/A] -fall_to [get_clocks clk]

# outputs
# The controller's events are half a period apart and follow edges of either polarity. Each
# output must settle before the next clock edge, so that the events of consecutive edges never
# overlap at the periphery. The periphery's own delays are timed by the transistor benches, which
# run the controller's netlist without a clock tree or wiring. Checking against both edges gives
# half a period, whichever edge launched the path.
set outputs [all_outputs]
set_output_delay -clock clk 0 $outputs
set_output_delay -clock clk 0 $outputs -clock_fall -add_delay

# periphery loads, in pF
set_load 0.100 [get_ports pre_n]
set_load 0.080 [get_ports sae]
set_load 0.050 [get_ports dec_sleep]
set_load 0.040 [get_ports {rsel_n[*] wsel[*]}]
set_load 0.030 [get_ports wde]
set_load 0.020 [get_ports wl_en]
set_load 0.015 [get_ports wle]
set_load 0.010 [get_ports {row[*] dq[*] ready clamp}]
set_load 0.005 [get_ports {leg[*]}]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
