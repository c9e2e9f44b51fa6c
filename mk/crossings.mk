# ----------------------------------------------------------------------------
# crossings.mk  corner crossings of both op-amps, outside CI
# ----------------------------------------------------------------------------
# miller_ota is run on its extracted netlist and on its schematic, folded_ota
# on its schematic only, as it has no layout yet. signoff sim exits non-zero
# when a row misses at a crossing, so only a missing values.csv stops the run;
# the report then fails on any figure that a run left out.
CROSSING_BENCHES := ac op noise slew
CROSSING_JOBS    ?= 8

.PHONY: crossings

crossings: build/gds/$(CELL).gds build/netlist/$(CELL).spice build/netlist/$(RIVAL).spice
	@mkdir -p build/crossings
	@for cell in $(CELLS); do \
	  $(PYTHON) -m domgm.crossings config $$cell build/crossings/$$cell.toml || exit 1; \
	done
	@names=$$($(PYTHON) -m domgm.crossings names) && \
	for run in "$(CELL) extracted" "$(CELL) schematic --schematic" "$(RIVAL) schematic --schematic"; do \
	  set -- $$run; \
	  echo "crossings: $$1 $$2"; \
	  signoff sim build/crossings/$$1.toml $(CROSSING_BENCHES) --corner $$names -j $(CROSSING_JOBS) $$3 \
	    --out build/crossings/$$1/$$2 >build/crossings/$$1_$$2.log 2>&1; \
	  test -s build/crossings/$$1/$$2/spec/values.csv || { tail -n 20 build/crossings/$$1_$$2.log; exit 1; }; \
	done
	$(PYTHON) -m domgm.crossings report $(CELL) --extracted build/crossings/$(CELL)/extracted/spec/values.csv \
	  --schematic build/crossings/$(CELL)/schematic/spec/values.csv
	$(PYTHON) -m domgm.crossings report $(RIVAL) --schematic build/crossings/$(RIVAL)/schematic/spec/values.csv
