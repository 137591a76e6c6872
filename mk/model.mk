# ============================================================================
#  model.mk    Verilog-A model of gpb_core and its frame record
# ============================================================================

MODEL_DIR      := build/model
MODEL_CONFIG   ?= signoff/gulpadbuffer.toml
FRAMES_DIR     := build/frames
FRAMES_CORNERS ?= tt ss_cold ff_hot

.PHONY: model frames
all: model

model: $(MODEL_DIR)/gpb_core.osdi

$(MODEL_DIR)/gpb_core.osdi: model/gpb_core.va
	@mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

# Outside CI. The model bench runs once at each corner through signoff, and
# the frame train then runs the model with that corner's parameters. A
# failed corner is written into the record and does not stop the others.
frames: venv layout model
	@mkdir -p $(FRAMES_DIR)
	@for corner in $(FRAMES_CORNERS); do \
	  echo "== model bench at $$corner"; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MODEL_CONFIG) model --corner $$corner -j 1 \
	    --out $(FRAMES_DIR)/$$corner > $(FRAMES_DIR)/$$corner.log 2>&1; \
	  echo "exit $$?" > $(FRAMES_DIR)/$$corner.status; \
	  cat $(FRAMES_DIR)/$$corner.status; \
	done
	$(PYTHON) scripts/model_frames.py --frames $(FRAMES_DIR) --config $(MODEL_CONFIG) \
	  --record doc/model_frames.rst $(FRAMES_CORNERS)
