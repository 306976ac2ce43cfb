# mautrim

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := loop thd noise supply trim

.PHONY: all test trim tables generated oppoint gds

# whole amplifier at typical, with the 50 trim samples
all:
	$(SIGNOFF) sim signoff/mautrim.toml $(BENCHES) --corner tt

# drawn core, written to build/gds
gds:
	$(PYTHON) layout/mautrim_core.py

# picture of the drawn core for the README
.PHONY: layout-png
layout-png: gds
	$(PYTHON) doc/layout_png.py

# unit tests, then every sign-off configuration and the list of what is still open
test: gds
	$(PYTHON) -m pytest -v tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# production trim search, one run per mismatch sample
trim:
	$(SIGNOFF) sim signoff/mautrim.toml trim --corner tt

# gm/ID sizing tables
tables:
	$(PYTHON) -m mautrim.gmid

# every generated source: gm/ID tables, trim DAC netlist, op deck, trim SAR cases
generated: tables
	$(PYTHON) spice/mautrim_trimdac.py
	$(PYTHON) -m mautrim.oppoint deck
	$(PYTHON) tests/cases/trim_sar_cases.py

# operating point of every device, written to doc/operating-point.md
oppoint:
	$(PYTHON) -m mautrim.oppoint table

# each block's shortest bench at the four crossings, written to doc/crossings-run.md
.PHONY: crossings
crossings:
	$(PYTHON) -m mautrim.crossings

# three trimmed samples held at their code from -40 C to 85 C, against the model's drift (outside CI)
.PHONY: drift
drift:
	$(SIGNOFF) sim signoff/mautrim.toml drift --corner tt --samples 3 --out build/runs/drift

# datasheet curves from their own signoff sim runs, written to doc/plots
.PHONY: datasheet-plots
datasheet-plots: gds
	$(PYTHON) doc/datasheet_plots.py
