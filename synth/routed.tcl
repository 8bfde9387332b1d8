# Reads the flow's routed netlist into Yosys JSON for scripts/netlist_to_spice.py, run as
# `yosys -c synth/routed.tcl` from the repository root with ROUTED_NETLIST set
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The Liberty gives the cells' pin directions only, so they stay black boxes.
read_liberty -lib $liberty
read_verilog $::env(ROUTED_NETLIST)
hierarchy -check -top controller
check -assert
tee -o build/controller_routed.stat stat

write_json build/controller_routed.json
