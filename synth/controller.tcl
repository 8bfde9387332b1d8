# Yosys script for the controller, run as `yosys -c synth/controller.tcl` from the repository root
yosys -import

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells with extra supply pins or special uses are kept out of the mapping.
set dont_use {
  *lpflow* *probe* *clkdly* *dlygate* *dlymetal* *buf_16 *inv_16 *bufbuf_16 *conb*
  *tapvpwrvgnd* *fill* *decap* *diode* *macro_sparecell* *dlclkp* *sdlclkp*
}
set dont_use_flags {}
foreach pattern $dont_use { lappend dont_use_flags -dont_use $pattern }

# read
read_liberty -lib $liberty
read_verilog -sv rtl/controller.sv
hierarchy -check -top controller

# synthesise and map
synth -top controller -flatten
dfflibmap -liberty $liberty {*}$dont_use_flags
abc -liberty $liberty {*}$dont_use_flags
opt_clean -purge

# ties and checks
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o build/controller.stat stat -liberty $liberty

write_json build/controller.json
write_verilog -noattr build/controller.v
