# ============================================================================
# offset.mk               stage offset of the channel by device group
# ============================================================================
OFFSET_BUILD := build/offset_split

.PHONY: offset-split
offset-split: deps
	$(PYTHON) -m scripts.offset_split --out $(OFFSET_BUILD) --cores 2
