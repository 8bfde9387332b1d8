# a configuration whose kit cells are those of block.spice and deck.sp
[library]
cells = ["leaf"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "leaf"
layout = "build/leaf.gds"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
parasitics = "c"
schematic = ""

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
parasitics = "c"
schematic = ""

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
parasitics = "c"
schematic = ""

[[bench]]
name = "deck"
deck = "deck.sp"

[[bench]]
name = "command"
command = "true"
cell = ["leaf", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]

[[bench]]
name = "other"
command = "true"
cell = ["leaf"]
