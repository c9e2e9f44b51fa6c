# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of domgm
# ----------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CELL       := miller_ota
RIVAL      := folded_ota
CELLS      := $(CELL) $(RIVAL)

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all install install-test netlist layout views signoff test pytest pending clean spec

all: signoff

# ---- Python packages -------------------------------------------------------
# The project and its dependencies are installed through pip only when one
# is missing, so a machine that has them runs offline.
install:
	@$(PYTHON) -c 'import importlib.metadata, numpy, scipy, pandas, yaml, jinja2, matplotlib; importlib.metadata.version("domgm")' \
	  2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

install-test: install
	@$(PYTHON) -c 'import pytest' 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# ---- receiver spec ---------------------------------------------------------
spec:
	$(PYTHON) -m domgm spec specs/halow_zif4.yaml

# ---- gm/ID tables ----------------------------------------------------------
.PHONY: tables

tables:
	$(PYTHON) -m domgm tables

# ---- per-cell rules --------------------------------------------------------
# For each cell: a fresh sizing in build/size, which signoff's rebuilt check
# holds equal to the committed design/CELL/sizing.json; the schematic, symbol
# and benches rendered from the committed sizing (rewritten whenever the
# sizing or a template changes, so a patched sizing.json reaches the netlist
# through make netlist alone); a fresh rendering in build/views beside them;
# and the xschem netlist.
SPEC      := specs/halow_zif4.yaml
BENCHES   := ac noise op offset psrr cmrr slew tia
TEMPLATES := $(wildcard templates/*.sch.j2 templates/*.sym.j2 templates/benches/*.j2)
SIZER     := $(SPEC) $(wildcard domgm/sizing/*.py) domgm/spec.py domgm/tia.py domgm/mixer.py \
             domgm/passives.py domgm/mismatch.py domgm/gmid/fingers.py domgm/gmid/lookup.py

define cell_rules
$(1)_FILES := $(1).sch $(1).sym $(BENCHES:%=benches/%.sp)

build/size/$(1)/sizing.json: $(SIZER) signoff/$(1).limits.toml
	$(PYTHON) -m domgm size $(SPEC) --cell $(1) --out build/size

$$(addprefix design/$(1)/,$$($(1)_FILES)) &: design/$(1)/sizing.json domgm/render.py $(TEMPLATES)
	$(PYTHON) -m domgm.render design/$(1)/sizing.json design/$(1)

$$(addprefix build/views/$(1)/,$$($(1)_FILES)) &: design/$(1)/sizing.json domgm/render.py $(TEMPLATES)
	$(PYTHON) -m domgm.render design/$(1)/sizing.json build/views/$(1)

build/netlist/$(1).spice: $$(addprefix design/$(1)/,$$($(1)_FILES)) domgm/netlist.py
	$(PYTHON) -m domgm.netlist design/$(1)/$(1).sch $$@
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# ---- mixer and TIA slice ---------------------------------------------------
# The slice is sized from the switch table, the spec and the committed
# op-amp sizing, and its netlist carries the op-amp's schematic.
SLICE       := tia_slice
SLICE_FILES := $(SLICE).sch $(SLICE).sym benches/slice.sp

build/switch/switch.json: $(SPEC) domgm/switch.py domgm/gmid/lookup.py
	$(PYTHON) -m domgm.switch $(SPEC) --out build/switch

build/size/$(SLICE)/sizing.json: build/switch/switch.json design/$(CELL)/sizing.json domgm/slice.py \
                                 domgm/spec.py domgm/mixer.py domgm/passives.py signoff/$(SLICE).limits.toml
	$(PYTHON) -m domgm.slice size $(SPEC) --switch build/switch/switch.json \
	  --opamp design/$(CELL)/sizing.json --out $@

$(addprefix design/$(SLICE)/,$(SLICE_FILES)) &: design/$(SLICE)/sizing.json domgm/render.py $(TEMPLATES)
	$(PYTHON) -m domgm.render design/$(SLICE)/sizing.json design/$(SLICE)

$(addprefix build/views/$(SLICE)/,$(SLICE_FILES)) &: design/$(SLICE)/sizing.json domgm/render.py $(TEMPLATES)
	$(PYTHON) -m domgm.render design/$(SLICE)/sizing.json build/views/$(SLICE)

build/netlist/$(SLICE).spice: $(addprefix design/$(SLICE)/,$(SLICE_FILES)) \
                              $(addprefix design/$(CELL)/,$(CELL).sch $(CELL).sym) domgm/netlist.py
	$(PYTHON) -m domgm.netlist design/$(SLICE)/$(SLICE).sch $@

.PHONY: size render schematic gaincheck slicecheck

size: $(CELLS:%=build/size/%/sizing.json) build/size/$(SLICE)/sizing.json

netlist: $(CELLS:%=build/netlist/%.spice) build/netlist/$(SLICE).spice

views: $(foreach cell,$(CELLS),$(addprefix build/views/$(cell)/,$($(cell)_FILES))) \
       $(addprefix build/views/$(SLICE)/,$(SLICE_FILES))

render schematic: $(foreach cell,$(CELLS),$(addprefix design/$(cell)/,$($(cell)_FILES))) \
                  $(addprefix design/$(SLICE)/,$(SLICE_FILES))

# The slice's predicted S11 is held to the simulated one within 2 dB. A miss
# listed in signoff/pending as domgm:miss:slice_s11 is printed and passes.
slicecheck:
	@$(PYTHON) -m domgm.slice check design/$(SLICE)/sizing.json build/signoff/$(SLICE)/spec/values.csv; \
	status=$$?; \
	if [ $$status -eq 1 ] && grep -q '^domgm:miss:slice_s11 ' signoff/pending; then \
	  echo "slicecheck: the miss is listed in signoff/pending"; status=0; fi; \
	exit $$status

# The DC-gain prediction check compares the model's gain for the committed
# sizing with the schematic's at every corner. The figures are copied out of
# signoff's run folder, because a fault's copy of the project leaves the
# inside of such a folder behind.
gaincheck: build/netlist/$(CELL).spice
	@mkdir -p build/gaincheck
	signoff sim signoff/$(CELL).toml ac --schematic --samples 0 --out build/gaincheck/sim >build/gaincheck/sim.log 2>&1 \
	  || { tail -n 20 build/gaincheck/sim.log; exit 1; }
	cp build/gaincheck/sim/spec/values.csv build/gaincheck/values.csv
	$(PYTHON) -m domgm.sizing.gaincheck design/$(CELL)/sizing.json build/gaincheck/values.csv

# ---- layout ----------------------------------------------------------------
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LIB := $(wildcard layout/lib/*.tcl)

layout: build/gds/$(CELL).gds build/lef/$(CELL).lef

# Magic draws the cell and its LEF in one run, then fixup.py adds rppd's
# EXTBlock and rewrites the GDS without timestamps.
build/gds/$(CELL).gds build/lef/$(CELL).lef &: layout/$(CELL).tcl $(LAYOUT_LIB) layout/fixup.py design/$(CELL)/sizing.json
	@mkdir -p build/gds build/lef
	rm -f build/gds/$(CELL).gds build/lef/$(CELL).lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(CELL).tcl </dev/null >build/gds/$(CELL).log 2>&1 \
	  || { tail -n 20 build/gds/$(CELL).log; exit 1; }
	$(PYTHON_EXE) layout/fixup.py build/gds/$(CELL).gds build/gds/$(CELL).gds
	sed -i '1i # Generated by layout/$(CELL).tcl (make layout); copied to lef/ unchanged.' build/lef/$(CELL).lef

# ---- generated documents and views -----------------------------------------
include $(wildcard mk/*.mk)

# ---- sign-off --------------------------------------------------------------
# Both cells are signed off even when the first fails, so one run reports both.
# The results tables, datasheets and the behavioural model are then held to
# the figures of these runs, each check running whatever the others gave.
# The planted bug sin_not_squared of signoff/miller_ota.toml runs pytest, so
# the test packages are installed first.
signoff: install-test tables size netlist layout views gaincheck
	@status=0; \
	signoff run signoff/$(CELL).toml || status=1; \
	signoff run signoff/$(RIVAL).toml || status=1; \
	signoff run signoff/$(SLICE).toml || status=1; \
	$(MAKE) --no-print-directory slicecheck || status=1; \
	$(MAKE) --no-print-directory docscheck || status=1; \
	$(MAKE) --no-print-directory vacheck || status=1; \
	$(MAKE) --no-print-directory nwellcheck || status=1; \
	exit $$status

# ---- tests -----------------------------------------------------------------
# The tests use the tables, the fresh sizings and the GDS, not the sign-off
# runs, so `make test` stands alone or after `make`. A failing pytest still
# lets the planted bugs and the layout check run, so one run reports all.
test: install-test
	@status=0; \
	$(MAKE) --no-print-directory tables || status=1; \
	$(MAKE) --no-print-directory size || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory mutants || status=1; \
	$(MAKE) --no-print-directory layoutcheck || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: install-test
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
