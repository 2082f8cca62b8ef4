# =============================================================================
# Makefile                   JOREL library build, tests and sign-off
# =============================================================================

CELLS   ?= jorel_clamp0_1 jorel_clamp1_1
VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
JOREL   := PYTHONPATH=$(CURDIR) $(PYTHON) -m jorel
SIGNOFF ?= signoff
BUILD   := build

export PDK_ROOT ?= /opt/pdk

.PHONY: all setup cells views extract test signoff check clean

all: cells

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

# Each cell is retargeted into build/; the committed views are copies that
# [[rebuilt]] compares with these.
cells: setup
	@for cell in $(CELLS); do \
	    $(JOREL) retarget $$cell --out $(BUILD) || exit 1; \
	done

views: cells
	@for kind in cells lef cdl verilog; do \
	    mkdir -p $$kind && cp $(BUILD)/$$kind/* $$kind/; \
	done

extract: cells
	$(SIGNOFF) extract signoff/jorel.toml

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

rails: cells
	$(JOREL) check-rails $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(CELLS)))

signoff: cells
	$(SIGNOFF) run signoff/jorel.toml

check: test rails signoff

clean:
	rm -rf $(BUILD)
