# ----------------------------------------------------------------------------
# va.mk  behavioural Verilog-A model of the Miller op-amp
# ----------------------------------------------------------------------------
VA_BUILD ?= build/va

.PHONY: va vacheck

va: $(VA_BUILD)/$(CELL).osdi

$(VA_BUILD)/$(CELL).osdi: va/$(CELL).va
	$(PYTHON) -m domgm.behaviour compile va/$(CELL).va $@

# The check reruns the ac and noise benches at tt on the extracted netlist in
# build/signoff/$(CELL), so it must follow the signoff run it is meant to hold.
vacheck: $(VA_BUILD)/$(CELL).osdi
	$(PYTHON) -m domgm.behaviour check --run build/signoff/$(CELL) --osdi $< \
	  --work $(VA_BUILD)/check
