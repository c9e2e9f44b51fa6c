# ----------------------------------------------------------------------------
# layoutcheck.mk  guard ring and shield check of miller_ota
# ----------------------------------------------------------------------------
.PHONY: layoutcheck

layoutcheck: build/gds/$(CELL).gds layout/check_layout.py layout/$(CELL).rules.toml
	$(PYTHON_EXE) layout/check_layout.py build/gds/$(CELL).gds $(CELL) layout/$(CELL).rules.toml
