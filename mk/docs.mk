# ----------------------------------------------------------------------------
# docs.mk  results tables and datasheets of both cells
# ----------------------------------------------------------------------------
DOCS        := $(foreach cell,$(CELLS),results_$(cell).md datasheet_$(cell).md)
SCHEMATIC   := build/schematic/$(CELL)/spec/values.csv
SIM_BENCHES := ac noise op psrr cmrr slew tia

.PHONY: docs docscheck schematicsim

# ---- schematic figures of miller_ota ---------------------------------------
# The folded rival is signed off on its schematic, so only the Miller op-amp
# needs this run beside its extracted sign-off.
schematicsim: $(SCHEMATIC)

$(SCHEMATIC): build/netlist/$(CELL).spice $(addprefix design/$(CELL)/,$($(CELL)_FILES))
	@mkdir -p build/schematic
	signoff sim signoff/$(CELL).toml $(SIM_BENCHES) --schematic --samples 0 --out build/schematic/$(CELL) \
	  >build/schematic/$(CELL).log 2>&1 || { tail -n 20 build/schematic/$(CELL).log; exit 1; }
	@test -s $@ || { echo "signoff sim wrote no $@"; exit 1; }

# ---- documents -------------------------------------------------------------
# Both read build/signoff/CELL of the last signoff run, which make signoff
# leaves behind; neither starts that run.
docs: $(SCHEMATIC)
	@for cell in $(CELLS); do \
	  $(PYTHON) -m domgm report $$cell --out doc && \
	  $(PYTHON) -m domgm datasheet $$cell --out doc || exit 1; \
	done

# The committed documents name a commit and a date, so only their figures
# are compared (1 %, or 0.1 dB for figures in dB).
docscheck: $(SCHEMATIC)
	rm -rf build/docs
	@for cell in $(CELLS); do \
	  $(PYTHON) -m domgm report $$cell --out build/docs && \
	  $(PYTHON) -m domgm datasheet $$cell --out build/docs || exit 1; \
	done
	$(PYTHON) -m domgm.report doc build/docs $(DOCS)
