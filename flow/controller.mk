# ORFS configuration of the controller on sky130hd, run by flow/run.sh
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/controller.sv
export SDC_FILE = $(ROOT)/flow/controller.sdc
# abc maps for the shorter half period, because every output is checked against the next clock
# edge of either polarity (controller.sdc)
export ABC_CLOCK_PERIOD_IN_PS = 2250

# corners
# The platform carries the typical Liberty only, so the flow repairs at two of the kit's own.
# The supply is 1.62 to 1.98 V. ss_n40C_1v76 is the only ss library inside that range and is
# optimistic at 1.62 V, so the slow side is taken from the 1.60 V pair just below it. The fast
# side has 1.95 V at most. The hd libraries stop at 100 C, short of the specification's 125 C.
# run.sh times the routed block at all four and at both ends of the duty cycle. ss_n40C_1v60 gave
# the worst setup slack (0.128 ns at 45% high, against 0.266 ns at ss_100C_1v60), ff_n40C_1v95
# the worst hold slack (0.342 ns, against 0.359 ns at ff_100C_1v95).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Outputs keep the RTL's own drivers (keep.tcl), and inputs get no port buffers. buffer_ports
# picks clkdlybuf4s15_1 unless told otherwise, and 23 of those delay cells added about 0.28 ns to
# cs at ss. Each pin drives only a few gates, so plain buffers in their place would add power and
# leakage and buy nothing.
export PRE_FLOORPLAN_TCL = $(ROOT)/flow/keep.tcl
export DONT_BUFFER_PORTS = 1

# clock tree
# No tree is built. clk reaches first_cycle, the precharge_off latch, the load gate and the sleep
# gate, and a tree there put up to 1.7 ns of latency ahead of the outputs at ss when padded to
# match the gates' own delay. A balanced tree under the load gate (three clkbuf_8 and a dummy
# load) took 0.83 ns at ss, so each gate drives its own flops directly.
export PRE_CTS_TCL = $(ROOT)/flow/no_tree.tcl

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

export OR_SEED = 1
