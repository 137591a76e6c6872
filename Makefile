# ============================================================================
#  Makefile    build, simulate and sign off gulpadbuffer
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG  ?= signoff/gulpadbuffer.toml
BENCH   ?= frame
CORNER  ?= tt

.PHONY: all venv sim frame test clean

all: venv wake_seq layout

include $(sort $(wildcard mk/*.mk))

# ----------------------------------------------------------------------------
#  Python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
#  Simulation
# ----------------------------------------------------------------------------
# One bench at one corner, for design work: make sim BENCH=settle CORNER=ss_cold
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The main job: the whole circuit through one frame at the typical corner
frame: all
	signoff sim $(CONFIG) frame --corner tt
	$(PYTHON) scripts/plot_frame.py build/signoff/gulpadbuffer.sim.frame/spec/frame/tt/frame.dat build/frame_tt.png

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
