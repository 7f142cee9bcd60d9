# ============================================================================
# layout.mk               drawn limiting cells, extraction and picture
# ============================================================================
LAYOUT_CELLS := limiting_cell limiting_cell_input
LAYOUT_PNG   := build/limiting_cell.png

.PHONY: layout extract layout-plot

# The script takes two seconds, so it always runs and no stale GDS survives
# a change of the kit or of a size.
layout:
	$(PYTHON) layout/limiting_cell.py

# signoff extract also matches each cell against its schematic.
extract: layout
	signoff extract layout/magic.toml
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON) -m scripts.merge_fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/limiting_cell.gds $(LAYOUT_PNG)

# Sign-off reads the GDS and the merged netlists, which are never committed.
signoff: extract
