# ----------------------------------------------------------------------------
# layoutplot.mk  floorplan picture of miller_ota
# ----------------------------------------------------------------------------
.PHONY: layoutplot

layoutplot: build/gds/$(CELL).gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/gds/$(CELL).gds $(CELL) doc/layout_$(CELL).png
