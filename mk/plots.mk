# ============================================================================
#  plots.mk    datasheet plots from signoff runs
# ============================================================================
# Outside CI. Each bench runs once into a folder of its own under build/plots/
# and the PNGs are written to doc/. A missed row still gives its plot, so the
# exit status of signoff is kept in BENCH.status and does not stop the target.

PLOTS_CONFIG       := signoff/gulpadbuffer.toml
PLOTS_DIR          := build/plots
PLOTS_CORNERS      := tt,ss_cold,ff_hot
PLOTS_LEAK_CORNERS := tt,ff_hot
PLOTS_TEMPS        := 0,27,85
PLOTS_JOBS         := 2
PLOTS_INPUTS       := $(PLOTS_CONFIG) signoff/gulpadbuffer.limits.toml signoff/corners.limits.toml \
                      $(wildcard spice/*.spice) build/layout/clamp_n.gds build/layout/clamp_p.gds \
                      build/layout/pair_n.gds build/layout/pair_p.gds build/wake_seq/wake_seq.spice
PLOTS_PNGS         := doc/settle_corners.png doc/stability_levels.png doc/pad_leakage.png doc/frame_tt.png

.PHONY: plots
plots: all $(PLOTS_PNGS)

# ----------------------------------------------------------------------------
#  Simulations
# ----------------------------------------------------------------------------
# The runs are chained by order-only prerequisites, so that make -j still
# starts one signoff at a time and ngspice never runs more than twice at once.
define plots_run
	@mkdir -p $(PLOTS_DIR)
	@echo "== $(1) at $(2)"
	@start=$$(date +%s); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(PLOTS_CONFIG) $(1) --corner $(2) $(3) \
	  --out $(PLOTS_DIR)/$(1) > $(PLOTS_DIR)/$(1).log 2>&1; \
	echo "exit $$?, $$(( $$(date +%s) - start )) s wall" > $@; \
	tail -n 3 $(PLOTS_DIR)/$(1).log; cat $@
endef

$(PLOTS_DIR)/settle.status: bench/settle.sp scripts/settle.py scripts/waveform.py $(PLOTS_INPUTS)
	$(call plots_run,settle,$(PLOTS_CORNERS),-j $(PLOTS_JOBS))

$(PLOTS_DIR)/stability.status: bench/stability.sp $(PLOTS_INPUTS) | $(PLOTS_DIR)/settle.status
	$(call plots_run,stability,$(PLOTS_CORNERS),-j $(PLOTS_JOBS))

$(PLOTS_DIR)/leak.status: bench/leak.sp $(PLOTS_INPUTS) | $(PLOTS_DIR)/stability.status
	$(call plots_run,leak,$(PLOTS_LEAK_CORNERS),--at temp=$(PLOTS_TEMPS) -j $(PLOTS_JOBS))

$(PLOTS_DIR)/frame.status: bench/frame.sp $(PLOTS_INPUTS) | $(PLOTS_DIR)/leak.status
	$(call plots_run,frame,tt,-j 1)

# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------
# A plot that fails removes its status file, so the next make runs the bench again.
PLOTS_SCRIPTS := scripts/plot_datasheet.py scripts/settle.py scripts/waveform.py $(VENV)/.installed

doc/settle_corners.png: $(PLOTS_DIR)/settle.status $(PLOTS_SCRIPTS)
	$(PYTHON) scripts/plot_datasheet.py settle $(PLOTS_DIR)/settle $@ || { rm -f $<; exit 1; }

doc/stability_levels.png: $(PLOTS_DIR)/stability.status $(PLOTS_SCRIPTS)
	$(PYTHON) scripts/plot_datasheet.py stability $(PLOTS_DIR)/stability $@ || { rm -f $<; exit 1; }

doc/pad_leakage.png: $(PLOTS_DIR)/leak.status $(PLOTS_SCRIPTS)
	$(PYTHON) scripts/plot_datasheet.py leak $(PLOTS_DIR)/leak $@ || { rm -f $<; exit 1; }

doc/frame_tt.png: $(PLOTS_DIR)/frame.status scripts/plot_frame.py $(PLOTS_SCRIPTS)
	$(PYTHON) scripts/plot_frame.py $(PLOTS_DIR)/frame/spec/frame/tt/frame.dat $@ || { rm -f $<; exit 1; }
