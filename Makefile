# ============================================================================
# Makefile  Slavant build, unit tests and sign-off
# ============================================================================
# the project's own Python: a virtual environment under build/ with the
# pinned packages of requirements.txt, made by the first target that needs it
BASE_PYTHON ?= python3
VENV    := build/venv
PYTHON  ?= $(VENV)/bin/python
# a Python with the klayout module, for the layout's picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv rtl layout layout-png gmid test unit signoff typical crossings logic trim-dac-netlist core-netlist loop-probes clean

all: venv rtl layout

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the drawn core, and its schematic for LVS: the three files with the estimated
# wire loads (Cw) left out, since the drawn wires replace them
layout: build/gds/adaptive_core.gds build/lvs/adaptive_core.spice

# the script reads each device from the three netlists
CORE_NETLISTS := analog/adaptive_core.spice analog/adaptive_gain.spice analog/vr_generator.spice

build/gds/adaptive_core.gds: layout/adaptive_core.py $(CORE_NETLISTS) $(VENV)/installed
	$(PYTHON) layout/adaptive_core.py $@

build/lvs/adaptive_core.spice: $(CORE_NETLISTS)
	mkdir -p build/lvs
	sed '/^Cw/d' $^ > $@

layout-png: doc/adaptive_core.png

doc/adaptive_core.png: build/gds/adaptive_core.gds layout/adaptive_core_png.py
	$(KLAYOUT_PYTHON) layout/adaptive_core_png.py $< $@

gmid: venv
	$(PYTHON) sizing/gmid.py build --corner tt --temp 27

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# whole circuit at typical: power-up, trim and 5 % contrast at 1 uA
typical: all
	$(SIGNOFF) sim signoff/slavant.toml system --corner tt --samples 0
	$(SIGNOFF) sim signoff/slavant.toml trim --corner tt --samples 0

# each block's shortest bench at the ten crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py --jobs 4

logic: venv
	$(PYTHON) scripts/logic_bench.py

# keeps the virtual environment, which only requirements.txt changes
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true

trim-dac-netlist: venv
	$(PYTHON) scripts/trim_dac_netlist.py
	git diff --exit-code analog/trim_dac.spice

# the core's two netlists, every multi-finger device typed out as single fingers
core-netlist: venv
	$(PYTHON) scripts/core_netlist.py
	git diff --exit-code analog/adaptive_gain.spice analog/vr_generator.spice

# the loop bench's copy of the reference, its PL, PF and VF servos' outputs brought out
loop-probes: venv
	$(PYTHON) scripts/loop_probes.py
	git diff --exit-code benches/reference_probed.inc
