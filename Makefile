# BHARS build

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all ctrl gmid stimulus requirements test walk pattern layout picture crossings spread signoff clean

all: ctrl

# Controller netlist
ctrl: build/bhars_ctrl.spice

build/bhars_ctrl.spice: rtl/bhars_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_spice.py
	mkdir -p build
	yosys -q -c scripts/synth_ctrl.tcl -l build/bhars_ctrl.yosys.log
	$(PYTHON) scripts/ctrl_spice.py build/bhars_ctrl.json $@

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
layout: requirements
	$(PYTHON) scripts/layout.py build/gds

# Picture of the drawn core, committed
picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/bhars_core.gds doc/bhars_core.png

# Read-current spread of the drawn cell at every corner and supply, into benches/read_spread.inc
spread: layout
	$(PYTHON) scripts/read_spread.py

# Shortest bench of each block at the crossings of the ranges, outside CI
crossings: ctrl layout
	$(PYTHON) scripts/crossings.py

# Sign-off, every configuration
signoff: ctrl layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
