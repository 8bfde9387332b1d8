# Builds from source. PDK_ROOT must point at the installed SKY130 PDK.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
YOSYS ?= yosys
PYTHON ?= python3
SIGNOFF ?= signoff
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all controller setup read test unit signoff stimulus crossings flow clean

all: controller

# The macro's controller is the routed block. build/controller.json is the plain Yosys netlist,
# which the logic bench's reset test and the fault builds use. Every kit cell of the routed block
# and the benches must be simulated from the kit's layout, which the macro's configuration lists.
BENCH_DECKS = $(wildcard benches/*.sp benches/*.inc benches/model/*.sp)

controller: build/controller.spice build/controller.json
	$(PYTHON) scripts/kit_views.py signoff/intwordlinesram.toml build/controller.spice $(BENCH_DECKS)

# abc writes its scratch files under TMPDIR
build/controller.json: rtl/controller.sv synth/controller.tcl
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/controller.yosys.log -c synth/controller.tcl

# routed block
# The flow runs in a folder of its own, because the flow bench clears build/flow/run while other
# benches simulate build/controller.spice.
CONTROLLER_FLOW = build/flow/controller
ROUTED = $(CONTROLLER_FLOW)/results/sky130hd/controller/base

$(ROUTED)/6_final.v: rtl/controller.sv flow/controller.mk flow/controller.sdc flow/keep.tcl flow/no_tree.tcl flow/run.sh \
  flow/layout.tcl flow/timing.tcl flow/figures.py
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	FLOW_WORK=$(CURDIR)/$(CONTROLLER_FLOW) bash flow/run.sh > build/controller.flow.txt
	@cat build/controller.flow.txt

build/controller_routed.json: $(ROUTED)/6_final.v synth/routed.tcl
	ROUTED_NETLIST=$< TMPDIR=/tmp $(YOSYS) -q -l build/controller_routed.yosys.log -c synth/routed.tcl

build/controller.spice: build/controller_routed.json build/controller.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/controller_routed.json $(KIT_SPICE) $@ \
	  --spef $(ROUTED)/6_final.spef --ports-from build/controller.json \
	  --source "the routed block's 6_final.v and 6_final.spef (OpenROAD, sky130_fd_sc_hd)"

# pytest is the only package the project installs
setup:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest==9.2.0

# regenerates benches/stim from benches/sequences.py
stimulus:
	$(PYTHON) benches/sequences.py

# main job: a read at typical on the default code pair
read: controller layout
	$(SIGNOFF) sim signoff/intwordlinesram.toml read --corner tt --samples 0

# Magic exits 0 even when the script stops on an error, so the written GDS is the check.
MAGIC ?= magic
PYTHON_EXE ?= python3
.PHONY: layout plot-layout

layout: build/layout/wl_core.gds build/layout/bitcell.gds build/layout/array.gds build/layout/decoder.gds \
  build/layout/column_slice.gds build/layout/column.gds build/cells/bitcell_schematic.spice

# signoff puts the extracted cell in place of every subcircuit called bitcell, so
# the benches that hold a figure on the schematic cell take this renamed copy
build/cells/bitcell_schematic.spice: cells/bitcell.spice
	mkdir -p build/cells
	{ echo "* generated from cells/bitcell.spice by the Makefile, subcircuit renamed"; \
	  sed -e 's/^\.subckt bitcell /.subckt bitcell_schematic /' -e 's/^\.ends bitcell$$/.ends bitcell_schematic/' $<; } > $@
	@grep -q '^\.subckt bitcell_schematic ' $@ && grep -q '^\.ends bitcell_schematic$$' $@ || { echo "bitcell rename failed"; exit 1; }

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# the array reads the cell's GDS, the column row the slice's
build/layout/array.gds: build/layout/bitcell.gds
build/layout/column.gds: build/layout/column_slice.gds

# PYTHON_EXE is the interpreter with the klayout module
plot-layout: build/layout/wl_core.gds build/layout/bitcell.gds build/layout/decoder.gds build/layout/column_slice.gds
	$(PYTHON_EXE) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py bitcell
	$(PYTHON_EXE) layout/plot_layout.py decoder
	$(PYTHON_EXE) layout/plot_layout.py column_slice

# the shortest bench of each block at the corners that the specification's
# ranges allow besides the locked five; outside CI, results in doc/notes/crossings.md
CROSSINGS = ss_hot,ff_low_hot,ff_cold,ss_low_rc,ff_high_rc
crossings: controller layout
	$(SIGNOFF) sim benches/design.toml selector snm write_margin offset \
	  --corner $(CROSSINGS) -j 4 --out build/crossings/blocks
	$(SIGNOFF) sim benches/design.toml read pattern --samples 0 \
	  --corner $(CROSSINGS) -j 4 --out build/crossings/macro

# copies the model's parameters per corner out of a signoff run, for the logic
# bench and for chip-level use: the model bench's timing and the floor bench's
# write-safe floor in one file
SIGNOFF_SPEC ?= build/signoff/intwordlinesram/spec
MODEL_CORNERS = tt ss ff sf fs
.PHONY: model-params

model-params:
	mkdir -p model/params
	@for corner in $(MODEL_CORNERS); do \
	  files=""; \
	  for bench in model floor; do \
	    file=$(SIGNOFF_SPEC)/$$bench/$$corner/$$bench.params; \
	    test -s $$file || { echo "no $$file"; exit 1; }; \
	    files="$$files $$file"; \
	  done; \
	  { echo "# generated by model/bench.py at corner $$corner (model and floor benches), copied by make model-params"; \
	    cat $$files; } > model/params/$$corner.params; \
	done

# controller logic in Icarus, once with each corner's model parameters
MODEL_PARAMS ?= $(MODEL_CORNERS:%=model/params/%.params)
.PHONY: logic

logic: controller
	bash verif/run.sh $(MODEL_PARAMS)

# the controller through ORFS on sky130hd, RTL to routed block, with its route and timing figures
flow:
	bash flow/run.sh

unit: setup
	$(PYTHON) -m pytest -q

signoff: controller layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -f build/controller.* build/controller_routed.*
	rm -rf build/flow
	rm -rf build/layout

# the tester's code sweep on the model at one corner, and the read codes on
# transistors at one corner outside CI (about 15 CPU minutes at ss)
CORNER ?= tt
.PHONY: code-sweep code-sweep-transistors plots

code-sweep:
	bash model/code_sweep.sh model/params/$(CORNER).params

code-sweep-transistors: controller layout
	$(SIGNOFF) sim benches/design.toml code_sweep --corner $(CORNER) --out build/code_sweep_$(CORNER)

# datasheet plots and tables from a signoff run's spec folder
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib==3.11.2
	$(PYTHON) doc/plot_datasheet.py $(SIGNOFF_SPEC)

# Aging table outside CI: read and half-selected SNM, VDD_WL and the write
# margin at every corner and code, dVp from 0 to 100 mV, 50 mismatch samples
# each. Runs in build/aging/, the table in doc/notes/aging_table.md. The SNM
# part takes about 13 minutes a corner at -j 3.
AGING_CORNERS ?= tt ss ff sf fs
AGING_SHIFTS = 0,0.025,0.05,0.075,0.1
AGING_JOBS ?= 3
.PHONY: aging aging-snm aging-write aging-table

aging: aging-snm aging-write aging-table

aging-snm:
	@for corner in $(AGING_CORNERS); do \
	  $(SIGNOFF) sim benches/design.toml snm_codes --corner $$corner --samples 0 --at dvp=$(AGING_SHIFTS) \
	    -j $(AGING_JOBS) --out build/aging/nominal/$$corner || exit 1; \
	  $(SIGNOFF) sim benches/design.toml snm_codes --corner $$corner --samples 50 --at dvp=$(AGING_SHIFTS) \
	    -j $(AGING_JOBS) --out build/aging/snm/$$corner || exit 1; \
	done

# back_sweep=1 writes the stored value back at every code, not only at the
# write code, because the table takes the lower of both directions per code.
aging-write:
	@for corner in $(AGING_CORNERS); do \
	  $(SIGNOFF) sim signoff/intwordlinesram.toml write_margin --corner $$corner --samples 50 \
	    --at dvp=$(AGING_SHIFTS) --at back_sweep=1 -j $(AGING_JOBS) --out build/aging/write/$$corner || exit 1; \
	done

aging-table:
	$(PYTHON) scripts/aging_table.py build/aging > build/aging/table.md
	cp build/aging/table.md doc/notes/aging_table.md
