# ----------------------------------------------------------------------------
# nwell.mk  stand-in check of the input pair's n-well
# ----------------------------------------------------------------------------
# The extraction gives the n-well no capacitance, so the schematic benches are
# run with and without the kit's n-well diode on TAIL in a copy of the
# netlist. The benches are those of signoff/$(CELL).toml, at every corner.
NWELL_BENCHES := ac cmrr slew
NWELL_DEVICES := M1M2_1 M1M2_2
NWELL_JOBS    ?= 2

.PHONY: nwellcheck

nwellcheck: build/gds/$(CELL).gds build/netlist/$(CELL).spice layout/measure_well.py domgm/nwell.py
	@mkdir -p build/nwell
	$(PYTHON_EXE) layout/measure_well.py build/gds/$(CELL).gds $(CELL) $(NWELL_DEVICES) --json build/nwell/well.json
	$(PYTHON) -m domgm.nwell signoff/$(CELL).toml $(NWELL_BENCHES) --well build/nwell/well.json \
	  --net TAIL --substrate VSS --jobs $(NWELL_JOBS) --out build/nwell --pending signoff/pending
