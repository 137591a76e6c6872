# ============================================================================
#  wake_seq.mk    sequencer synthesis and transistor netlist
# ============================================================================

PDK_ROOT ?= /opt/pdk

WAKE_SEQ_DIR   := build/wake_seq
WAKE_SEQ_CELLS  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
WAKE_SEQ_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: wake_seq
wake_seq: $(WAKE_SEQ_DIR)/wake_seq.json $(WAKE_SEQ_DIR)/wake_seq.spice

# TMPDIR is set short because abc stalls on a long temporary path.
$(WAKE_SEQ_DIR)/wake_seq.json: rtl/wake_seq.sv scripts/synth_wake_seq.tcl $(WAKE_SEQ_LIB)
	@mkdir -p $(WAKE_SEQ_DIR)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(WAKE_SEQ_DIR)/synth.log -c scripts/synth_wake_seq.tcl

$(WAKE_SEQ_DIR)/wake_seq.spice: $(WAKE_SEQ_DIR)/wake_seq.json scripts/spice_netlist.py $(WAKE_SEQ_CELLS)
	python3 scripts/spice_netlist.py $< --cells $(WAKE_SEQ_CELLS) --top wake_seq -o $@
