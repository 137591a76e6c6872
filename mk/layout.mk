# ============================================================================
#  layout.mk    drawn core cells from the gdstk scripts
# ============================================================================

LAYOUT_DIR := build/layout

.PHONY: layout
layout: $(LAYOUT_DIR)/clamp_n.gds $(LAYOUT_DIR)/clamp_p.gds

$(LAYOUT_DIR)/clamp_n.gds $(LAYOUT_DIR)/clamp_p.gds &: layout/clamps.py $(VENV)/.installed
	@mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/clamps.py $(LAYOUT_DIR)
