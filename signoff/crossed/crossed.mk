# ============================================================================
# crossed.mk              anslim benches at the crossed corners
# ============================================================================
CROSSED_CONFIG  := signoff/crossed/anslim_crossed.toml
CROSSED_CORNERS := ss_cold_hv ss_cold_hv_bcs ff_hot_lv ff_hot_lv_wcs
CROSSED_BENCHES := cell ac tempsweep loop ctrl wakeup power
CROSSED_BUILD   := build/crossed
CROSSED_JOBS    ?= 2

.PHONY: crossed

# ----------------------------------------------------------------------------
# One bench at a time at each crossing
# ----------------------------------------------------------------------------
# A failed run does not stop the loop, so every crossing is printed. The
# target fails at the end if any run did.
crossed: rtl
	@mkdir -p $(CROSSED_BUILD)
	@failed=""; \
	for corner in $(CROSSED_CORNERS); do \
	    for bench in $(CROSSED_BENCHES); do \
	        log=$(CROSSED_BUILD)/$$corner.$$bench.txt; \
	        echo "crossed: $$bench at $$corner"; \
	        signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --samples 0 -j $(CROSSED_JOBS) \
	            --out $(CROSSED_BUILD)/runs/$$corner.$$bench > $$log 2>&1 \
	            || failed="$$failed $$corner.$$bench"; \
	        grep -E '^(row|Error|SIGNOFF)' $$log || true; \
	    done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed: failed runs:$$failed"; exit 1; fi
