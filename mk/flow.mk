# ============================================================================
#  flow.mk    stock OpenROAD flow on the sequencer
# ============================================================================

FLOW_WORK  := build/flow
FLOW_STAMP := $(FLOW_WORK)/reports/sky130hd/wake_seq/base/6_corner_slack.rpt
FLOW_FILES := flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/corner_slack.tcl

.PHONY: flow
all: flow
flow: $(FLOW_STAMP)

# The stock flow does not rerun a step when the RTL or a setting changes, so
# every run starts from an empty folder.
$(FLOW_STAMP): rtl/wake_seq.sv $(FLOW_FILES)
	rm -rf $(FLOW_WORK)
	flow/run_flow.sh $(FLOW_WORK) > $(FLOW_WORK).log 2>&1 || { tail -n 40 $(FLOW_WORK).log; exit 1; }
