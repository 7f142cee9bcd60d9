# ============================================================================
# flow.mk                 sequencer through the OpenROAD flow
# ============================================================================
FLOW_BUILD := build/flow

.PHONY: flow
flow:
	flow/run.sh $(FLOW_BUILD)
