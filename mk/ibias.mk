# ============================================================================
#  ibias.mk    benches at the ends of the IBIAS range
# ============================================================================
# Outside CI. The benches of the specification's rows run at both ends of
# the IBIAS range at every sign-off corner, on their nominal samples. The
# wake bench at 8 and 12 uA runs in CI through its own rows, so here it runs
# only over steady currents outside the range, each also with a 2 us
# reference ramp to it, and over shorter ramps to 8, 10 and 12 uA.
# The summary lists every figure that signoff printed, failures too, and
# bench misses do not stop the target.

IBIAS_CONFIG   := signoff/gulpadbuffer.toml
IBIAS_DIR      := build/ibias
IBIAS_BENCHES  ?= leak cpad gaterise settle settle_full stability startup startup_slow startup_medium frame offset pdcurrent pdcurrent_clk
IBIAS_CORNERS  ?= tt,ss_cold,ff_hot
IBIAS_LEVELS   ?= 8u,12u
IBIAS_STEADY   ?= 0,3u,4u,5u,6u,20u
IBIAS_RAMPS    ?= 0.5u,1u,1.5u
IBIAS_JOBS     ?= 3

.PHONY: ibias
ibias: all
	@mkdir -p $(IBIAS_DIR)
	@for bench in $(IBIAS_BENCHES); do \
	  echo "== $$bench at $(IBIAS_LEVELS)"; \
	  start=$$(date +%s); \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(IBIAS_CONFIG) $$bench --corner $(IBIAS_CORNERS) --samples 0 \
	    --at ibias=$(IBIAS_LEVELS) --out $(IBIAS_DIR)/$$bench -j $(IBIAS_JOBS) > $(IBIAS_DIR)/$$bench.log 2>&1; \
	  status=$$?; \
	  echo "exit $$status, $$(( $$(date +%s) - start )) s wall, -j $(IBIAS_JOBS)" > $(IBIAS_DIR)/$$bench.status; \
	  cat $(IBIAS_DIR)/$$bench.status; \
	done
	@for sweep in steady:ibias=$(IBIAS_STEADY) ramp:iramp=$(IBIAS_RAMPS); do \
	  name=wake_$${sweep%%:*}; \
	  echo "== wake, $${sweep#*:}"; \
	  start=$$(date +%s); \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(IBIAS_CONFIG) wake --corner $(IBIAS_CORNERS) --samples 0 \
	    --at $${sweep#*:} --out $(IBIAS_DIR)/$$name -j $(IBIAS_JOBS) > $(IBIAS_DIR)/$$name.log 2>&1; \
	  status=$$?; \
	  echo "exit $$status, $$(( $$(date +%s) - start )) s wall, -j $(IBIAS_JOBS)" > $(IBIAS_DIR)/$$name.status; \
	  cat $(IBIAS_DIR)/$$name.status; \
	done
	$(PYTHON) scripts/crossings_summary.py $(IBIAS_DIR) $(IBIAS_BENCHES) wake_steady wake_ramp > $(IBIAS_DIR)/summary.txt
	@echo "summary in $(IBIAS_DIR)/summary.txt"
