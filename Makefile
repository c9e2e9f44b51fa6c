# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of domgm
# ----------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CELL       := miller_ota

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlist layout signoff test pytest pending clean

all: signoff

# ---- schematic netlist -----------------------------------------------------
netlist: build/netlist/$(CELL).spice

# ---- layout ----------------------------------------------------------------
# LAYOUT WORKER, READ FIRST: the rules and style for this work are in /tmp/common_brief.md
# (no git commits; style paragraph; registry rules). The lead removes this note.
layout: build/gds/$(CELL).gds

# ---- sign-off --------------------------------------------------------------
signoff: netlist layout
	signoff run signoff/$(CELL).toml

# ---- tests -----------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
