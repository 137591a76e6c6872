# ============================================================================
#  crossings.mk    shortest benches at the crossings of the ranges
# ============================================================================
# Outside CI. Each bench runs once at every crossing of crossings.toml, the
# offset and biasok_current benches on their nominal samples only, and the
# summary lists every figure that signoff printed, failures too. Bench misses
# do not stop the target.

CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_BENCHES ?= leak cpad gaterise settle stability offset wake pdcurrent biasok_current
CROSSINGS_CORNERS ?= ss_1v70_85,ss_1v95_0,ff_1v70_85,ff_1v95_0,sf_1v70_0,sf_1v95_85,fs_1v70_0,fs_1v95_85,ss_1v70_0_rclow,ff_1v95_85_rchigh
CROSSINGS_JOBS    ?= 3

.PHONY: crossings
crossings: all
	@mkdir -p $(CROSSINGS_DIR)
	@for bench in $(CROSSINGS_BENCHES); do \
	  samples=; case $$bench in offset|biasok_current) samples="--samples 0";; esac; \
	  echo "== $$bench at $(CROSSINGS_CORNERS)"; \
	  start=$$(date +%s); \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS_CORNERS) $$samples \
	    --out $(CROSSINGS_DIR)/$$bench -j $(CROSSINGS_JOBS) > $(CROSSINGS_DIR)/$$bench.log 2>&1; \
	  status=$$?; \
	  echo "exit $$status, $$(( $$(date +%s) - start )) s wall, -j $(CROSSINGS_JOBS)" > $(CROSSINGS_DIR)/$$bench.status; \
	  cat $(CROSSINGS_DIR)/$$bench.status; \
	done
	$(PYTHON) scripts/crossings_summary.py $(CROSSINGS_DIR) $(CROSSINGS_BENCHES) > $(CROSSINGS_DIR)/summary.txt
	@echo "summary in $(CROSSINGS_DIR)/summary.txt"
