# BHARS build

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all ctrl gmid stimulus test pattern signoff clean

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

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Whole macro, one corner
pattern: ctrl
	$(SIGNOFF) sim signoff/bhars.toml pattern --corner $(CORNER)

# Sign-off, every configuration
signoff: ctrl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
