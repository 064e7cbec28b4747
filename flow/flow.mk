# ------------------------------------------------------------------------------
# flow.mk    ORFS run of the sequencer into build/flow
# ------------------------------------------------------------------------------

FLOW_WORK  ?= build/flow
FLOW_CORES ?= 2

.PHONY: flow

flow:
	NUM_CORES=$(FLOW_CORES) bash flow/run.sh $(FLOW_WORK)
