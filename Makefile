# mautrim

SYSTEM_PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := loop thd noise supply trim switch kick
GDS := build/gds/mautrim_core.gds build/gds/mautrim_trimdac.gds build/gds/mautrim_divider.gds
MACRO := build/gds/mautrim.gds
LEF := build/lef/mautrim.lef
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The sign-off's command benches call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test trim tables generated oppoint gds venv lef routed

# whole amplifier at typical, with the 50 trim samples
all: $(VENV)/installed $(GDS)
	$(SIGNOFF) sim signoff/mautrim.toml $(BENCHES) --corner tt

# python environment from requirements.txt
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@echo "== making the python environment in $(VENV)"
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# drawn cells, each written to build/gds by its script in layout/, and the top cell around them
gds: $(GDS) $(MACRO)

build/gds/%.gds: layout/%.py layout/drawing.py $(VENV)/installed
	$(PYTHON) layout/$*.py

# the DAC's drawing reads its unit from the netlist writer
build/gds/mautrim_trimdac.gds: spice/mautrim_trimdac.py

# the top cell places the drawn leaves
$(MACRO): $(GDS)

# LEF abstract of the top cell, written by Magic from its layout
lef: $(LEF)

$(LEF): $(MACRO) layout/lef.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl > build/lef/magic.log 2>&1 || { cat build/lef/magic.log; exit 1; }
	@grep -q "^END mautrim" $@ || { echo "error: Magic wrote no complete LEF for mautrim"; exit 1; }

# routed top level: the drawn top's routing capacitance between the leaves, from the extractions
# of the top and its leaves, written to spice/mautrim_routed.spice
routed: $(VENV)/installed $(GDS) $(MACRO)
	$(SIGNOFF) extract signoff/mautrim.toml mautrim_core mautrim_trimdac mautrim_divider
	$(SIGNOFF) extract signoff/mautrim_macro.toml mautrim
	$(PYTHON) -m mautrim.routing

# picture of the drawn core for the README
.PHONY: layout-png
layout-png: $(GDS) $(MACRO)
	$(PYTHON) doc/layout_png.py

# unit tests, then every sign-off configuration and the list of what is still open
test: $(VENV)/installed $(GDS) $(MACRO) $(LEF)
	$(PYTHON) -m pytest -v tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# production trim search, one run per mismatch sample
trim: $(VENV)/installed $(GDS)
	$(SIGNOFF) sim signoff/mautrim.toml trim --corner tt

# gm/ID sizing tables
tables: $(VENV)/installed
	$(PYTHON) -m mautrim.gmid

# every generated source: gm/ID tables, trim DAC netlist, op deck, trim SAR cases, routed top
generated: tables
	$(PYTHON) spice/mautrim_trimdac.py
	$(PYTHON) -m mautrim.oppoint deck
	$(PYTHON) tests/cases/trim_sar_cases.py
	$(MAKE) routed

# operating point of every device, written to doc/operating-point.md
oppoint: $(VENV)/installed $(GDS)
	$(PYTHON) -m mautrim.oppoint table

# each block's shortest bench at the four crossings, written to doc/crossings-run.md
.PHONY: crossings
crossings: $(VENV)/installed $(GDS)
	$(PYTHON) -m mautrim.crossings

# trim DAC unit shapes at the trim temperature, written to doc/trimdac-unit-sweep.md (outside CI)
.PHONY: unit-sweep
unit-sweep: $(VENV)/installed
	$(PYTHON) -m mautrim.unit_sweep

# twelve trimmed samples held at their code from -40 C to 85 C, against the model's drift (outside CI)
.PHONY: drift
drift: $(VENV)/installed $(GDS)
	$(SIGNOFF) sim signoff/mautrim.toml drift --corner tt --samples 12 --out build/runs/drift

# datasheet curves from their own signoff sim runs, written to doc/plots
.PHONY: datasheet-plots
datasheet-plots: $(GDS)
	$(PYTHON) doc/datasheet_plots.py
