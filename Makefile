# BHARS build

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CORNER ?= tt
export TMPDIR := /tmp
# Huge pages for the simulators' heaps, as in CI
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

.PHONY: all ctrl dp_half logic gmid stimulus requirements test walk pattern layout kit-drc wires picture macro-picture lef crossings spread flow signoff clean

all: ctrl

# Controller: the yosys netlist for the logic bench, and the routed netlist of
# the stock flow, which every bench simulates and the macro places
FLOW_RESULTS := build/flow/results/sky130hd/bhars_ctrl/base
FLOW_CORES ?= 2
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

ctrl: build/bhars_ctrl.v build/bhars_ctrl.spice

build/bhars_ctrl.v: rtl/bhars_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	yosys -q -c scripts/synth_ctrl.tcl -l build/bhars_ctrl.yosys.log

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.gds: rtl/bhars_ctrl.sv $(wildcard flow/*) scripts/flow.sh
	SIGNOFF_DIR=$(CURDIR)/build/flow NUM_CORES=$(FLOW_CORES) scripts/flow.sh

build/bhars_ctrl.spice: $(FLOW_RESULTS)/6_final.v scripts/ctrl_spice.py
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -top bhars_ctrl; write_json build/bhars_ctrl_routed.json"
	$(PYTHON) scripts/ctrl_spice.py build/bhars_ctrl_routed.json $@ "stock flow, scripts/flow.sh"

# OpenRAM dual-port half cells from the kit, for the rsnm_dp bench
dp_half: build/spice/openram_dp_half.spice

build/spice/openram_dp_half.spice: scripts/openram_dp_half.py
	$(PYTHON) scripts/openram_dp_half.py

# Controller logic benches on the RTL and the gate netlist
logic: ctrl
	$(PYTHON) scripts/logic.py

# Sizing tables
gmid:
	$(PYTHON) scripts/gmid.py

# Testbench stimulus, committed
stimulus:
	$(PYTHON) scripts/stimulus.py

# Python packages, pinned
requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Measurement tests
test: requirements
	$(PYTHON) -m pytest -q tests

# Whole macro, seven-address walk, printing each access
walk: ctrl layout
	$(SIGNOFF) sim signoff/bhars.toml walk --corner $(CORNER) --out build/walk
	grep -E '^cycle' build/walk/spec/walk/$(CORNER)/post.log

# Whole macro, checkerboard pattern, one corner
pattern: ctrl layout
	$(SIGNOFF) sim signoff/bhars.toml pattern --corner $(CORNER) --out build/pattern

# Drawn core, GDS under build/gds
layout: requirements $(wildcard layout/*.py) $(FLOW_RESULTS)/6_final.gds
	$(PYTHON) scripts/layout.py build/gds

# The kit's KLayout DRC deck with its front-end rules on, over every drawn block
kit-drc: layout
	$(PYTHON) scripts/kit_drc.py build/gds build/kit_drc

# Macro netlist with its wire loads from the drawn wires between the leaves, committed
wires: ctrl layout
	$(PYTHON) scripts/macro_wires.py

# Picture of the drawn core, committed
picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/bhars_core.gds doc/bhars_core.png

# Picture of the whole macro, committed
macro-picture: ctrl layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/bhars_macro.gds doc/bhars_macro.png

# LEF abstract of the whole macro from its GDS, committed
lef: ctrl layout
	$(PYTHON) scripts/lef.py build/gds/bhars_macro.gds lef/bhars_macro.lef

# Read-current spread of the drawn cell at every corner and supply, into benches/read_spread.inc
spread: layout
	$(PYTHON) scripts/read_spread.py

# Shortest bench of each block at the crossings of the ranges, outside CI
crossings: ctrl layout
	$(PYTHON) scripts/crossings.py

# Input setup and hold bisected on the controller, and pin capacitance, outside CI
.PHONY: setup-hold
setup-hold: ctrl
	$(PYTHON) scripts/setup_hold.py

# Controller through the stock OpenROAD flow, routed and timed
flow: $(FLOW_RESULTS)/6_final.v

# Sign-off, every configuration
signoff: ctrl layout dp_half
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Datasheet plots into doc/ from the folder of a sign-off run, outside CI
RUN ?= build/signoff/bhars
.PHONY: plots
plots: requirements
	$(PYTHON) scripts/datasheet_plots.py $(RUN)

clean:
	rm -rf build
