# Builds from source. PDK_ROOT must point at the installed SKY130 PDK.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
YOSYS ?= yosys
PYTHON ?= python3
SIGNOFF ?= signoff
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all controller setup read test unit signoff stimulus crossings clean

all: controller

controller: build/controller.spice

# abc writes its scratch files under TMPDIR
build/controller.json: rtl/controller.sv synth/controller.tcl
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/controller.yosys.log -c synth/controller.tcl

build/controller.spice: build/controller.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py build/controller.json $(KIT_SPICE) $@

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

layout: build/layout/wl_core.gds

build/layout/wl_core.gds: layout/wl_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/wl_core.tcl < /dev/null > build/layout/wl_core.log 2>&1
	@test -s $@ || { tail -20 build/layout/wl_core.log; exit 1; }

# PYTHON_EXE is the interpreter with the klayout module
plot-layout: build/layout/wl_core.gds
	$(PYTHON_EXE) layout/plot_layout.py

# the shortest bench of each block at the corners that the specification's
# ranges allow besides the locked five; outside CI, results in doc/notes/crossings.md
CROSSINGS = ss_hot,ff_low_hot,ff_cold,ss_low_rc,ff_high_rc
crossings: controller layout
	$(SIGNOFF) sim benches/design.toml selector snm write_margin offset \
	  --corner $(CROSSINGS) -j 4 --out build/crossings/blocks
	$(SIGNOFF) sim benches/design.toml read pattern --samples 0 \
	  --corner $(CROSSINGS) -j 4 --out build/crossings/macro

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
	rm -f build/controller.*
	rm -rf build/layout
