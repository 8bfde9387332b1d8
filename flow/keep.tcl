# The RTL's own port drivers are kept as instantiated. Its clock gates can't be, because the tree
# builder must reconnect their clock pins.
set_dont_touch [get_cells *_buffer]

# gated clocks
# Each gate drives its flops without a tree (see controller.mk).
set_dont_touch [get_nets {load_clock phase_clock}]
