# ============================================================================
# layout.mk               drawn blocks, extraction, abstracts and pictures
# ============================================================================
LAYOUT_SCRIPTS := $(filter-out layout/plot.py,$(wildcard layout/*.py))
LAYOUT_CELLS   := limiting_cell limiting_cell_input output_stage bias ptat_sensor opamp
LAYOUT_PLOTS   := limiting_cell output_stage bias ptat_sensor opamp
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RC_COPIES      := all none vdd vss tails gates signal
RC_JOBS        ?= 4
RC_CONFIG      := signoff/rc/anslim_rc.toml

.PHONY: layout lef xschem extract extract-rc rc-split rc-compare layout-plot $(addprefix layout-plot-,$(LAYOUT_PLOTS))

# Each block's script takes seconds, so they always run and no stale GDS
# survives a change of the kit or of a size.
layout:
	@for script in $(LAYOUT_SCRIPTS); do $(PYTHON) $$script || exit 1; done

# One abstract for each GDS that the scripts wrote
lef: layout
	@mkdir -p build/lef
	@for gds in build/gds/*.gds; do \
	    cell=$$(basename $$gds .gds); \
	    LEF_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$$cell.log 2>&1 \
	        && [ -s build/lef/$$cell.lef ] || { echo "lef: $$cell failed, see build/lef/$$cell.log" >&2; exit 1; }; \
	    echo "wrote build/lef/$$cell.lef"; \
	done

# The testbench schematic's netlist, which the channel's configuration runs.
# xschem's exit status does not tell whether it wrote one, so the netlist's
# own instance line is the check. A HOME without .xschem makes it fail.
XSCHEM_NETLIST := build/xschem/anslim_eye.spice

xschem:
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $(XSCHEM_NETLIST)
	@xschem -n -s -q -x --rcfile circuits/xschemrc -o build/xschem --tcl 'set undo_type memory' \
	    benches/anslim_eye.sch > build/xschem/xschem.log 2>&1 || true
	@grep -q '^xdut .* anslim$$' $(XSCHEM_NETLIST) || { echo "xschem: no netlist of benches/anslim_eye.sch" >&2; exit 1; }
	@echo "wrote $(XSCHEM_NETLIST)"

# signoff extract also matches each cell against its schematic.
extract: layout
	signoff extract layout/magic.toml $(LAYOUT_CELLS)
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON) -m scripts.merge_fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Wiring resistance
# ----------------------------------------------------------------------------
# Magic's RC netlists keep one instance a finger, so they serve the channel's
# short benches only (make rc-compare), never its long ones.
extract-rc: layout
	signoff extract layout/magic_rc.toml --to build/extracted_rc -j 2

# ac at one corner with the wiring of one net group at a time
rc-split: extract extract-rc
	$(PYTHON) -m scripts.rc_split build/extracted_rc build/rc_split
	@for copy in merged $(RC_COPIES); do \
	    netlists=rc_split/$$copy; [ $$copy = merged ] && netlists=merged; \
	    echo "rc-split: $$copy at $(CORNER)"; \
	    signoff sim $(RC_CONFIG) ac -D netlists=$$netlists --corner $(CORNER) --samples 0 -j 1 \
	        --out build/rc_split_runs/$$copy.$(CORNER) | grep -E '^row (gain|bandwidth|tail_headroom),' || exit 1; \
	done

# The channel's ac and tempsweep rows on both netlists of the drawn cells
rc-compare: extract extract-rc
	signoff sim $(CONFIG) ac tempsweep --samples 0 -j $(RC_JOBS) --out build/rc_compare/c
	signoff sim $(RC_CONFIG) ac tempsweep -D netlists=extracted_rc --samples 0 -j $(RC_JOBS) --out build/rc_compare/rc
	$(PYTHON) -m scripts.rc_compare build/rc_compare/c/spec/values.csv build/rc_compare/rc/spec/values.csv

# One picture for each drawn block, committed in doc/
layout-plot: $(addprefix layout-plot-,$(LAYOUT_PLOTS))

$(addprefix layout-plot-,$(LAYOUT_PLOTS)): layout-plot-%: layout
	$(PYTHON) layout/plot.py build/gds/$*.gds doc/layout_$*.png

# Sign-off reads the GDS, the abstracts and the merged netlists, which are
# never committed.
signoff: extract lef xschem
