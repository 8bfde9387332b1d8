# The RTL's own port drivers are kept as instantiated.
set_dont_touch [get_cells *_buffer]

# gated clocks
# Each of the three clock gates drives its flops without a tree or buffers (see controller.mk).
set_dont_touch [get_nets {load_clock data_clock sleep_clock}]
