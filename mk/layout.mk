# ============================================================================
#  layout.mk    drawn core cells from the gdstk scripts
# ============================================================================

LAYOUT_DIR := build/layout

.PHONY: layout
layout: $(LAYOUT_DIR)/clamp_n.gds $(LAYOUT_DIR)/clamp_p.gds $(LAYOUT_DIR)/pair_n.gds $(LAYOUT_DIR)/pair_p.gds

$(LAYOUT_DIR)/clamp_n.gds $(LAYOUT_DIR)/clamp_p.gds &: layout/clamps.py $(VENV)/.installed
	@mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/clamps.py $(LAYOUT_DIR)

$(LAYOUT_DIR)/pair_n.gds $(LAYOUT_DIR)/pair_p.gds &: layout/pairs.py $(VENV)/.installed
	@mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/pairs.py $(LAYOUT_DIR)

# picture of the drawn core for the documents
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_DIR) doc/core_layout.png
