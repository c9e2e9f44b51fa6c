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

.PHONY: all netlist layout views signoff test pytest pending clean spec

all: signoff

# ---- receiver spec ---------------------------------------------------------
spec:
	$(PYTHON) -m domgm spec specs/halow_zif4.yaml

# ---- gm/ID tables ----------------------------------------------------------
.PHONY: tables

tables:
	$(PYTHON) -m domgm tables

# ---- schematic netlist -----------------------------------------------------
.PHONY: schematic

DESIGN := design/$(CELL)

netlist: build/netlist/$(CELL).spice

# The committed views are rewritten whenever the sizing changes, so a patched
# sizing.json reaches the netlist through make netlist alone.
$(DESIGN)/$(CELL).sch $(DESIGN)/$(CELL).sym &: $(DESIGN)/sizing.json domgm/schematic.py
	$(PYTHON) -m domgm.schematic $(DESIGN)/sizing.json $(DESIGN)

build/netlist/$(CELL).spice: $(DESIGN)/$(CELL).sch $(DESIGN)/$(CELL).sym domgm/netlist.py
	$(PYTHON) -m domgm.netlist $(DESIGN)/$(CELL).sch $@

schematic:
	$(PYTHON) -m domgm.schematic $(DESIGN)/sizing.json $(DESIGN)

# ---- layout ----------------------------------------------------------------
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/$(CELL).gds build/lef/$(CELL).lef

# Magic draws the cell and its LEF in one run, then fixup.py adds rppd's
# EXTBlock and rewrites the GDS without timestamps.
build/gds/$(CELL).gds build/lef/$(CELL).lef &: layout/$(CELL).tcl layout/fixup.py design/$(CELL)/sizing.json
	@mkdir -p build/gds build/lef
	rm -f build/gds/$(CELL).gds build/lef/$(CELL).lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(CELL).tcl </dev/null >build/gds/$(CELL).log 2>&1 \
	  || { tail -n 20 build/gds/$(CELL).log; exit 1; }
	$(PYTHON_EXE) layout/fixup.py build/gds/$(CELL).gds build/gds/$(CELL).gds

# ---- hand-over views --------------------------------------------------------
# A fresh generation beside the committed views, for signoff's rebuilt check.
views: build/views/$(CELL).sch build/views/$(CELL).sym

build/views/$(CELL).sch build/views/$(CELL).sym &: $(DESIGN)/sizing.json domgm/schematic.py
	$(PYTHON) -m domgm.schematic $(DESIGN)/sizing.json build/views

# ---- sign-off --------------------------------------------------------------
signoff: netlist layout views
	signoff run signoff/$(CELL).toml

# ---- tests -----------------------------------------------------------------
# A failing pytest still lets the sign-off run, so one CI run reports both.
test:
	@status=0; \
	$(MAKE) --no-print-directory tables || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
