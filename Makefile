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

# run a step and print its elapsed time, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; echo "=== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells views extract test rails area signoff check clean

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
	@$(call timed,retarget,for cell in $(CELLS); do $(JOREL) retarget $$cell --out $(BUILD) || exit 1; done)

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
	@$(call timed,unit tests,$(PYTHON) -m pytest -q -p no:cacheprovider tests)

rails: cells
	@$(call timed,check-rails,$(JOREL) check-rails $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(CELLS))))

# Stand-in for the spec's area rows, which signoff measures on the drawn
# bounding box rather than on the cell outline (see signoff/pending).
area: cells
	@$(call timed,check-area,$(JOREL) check-area $(CELLS))

signoff: cells
	@$(call timed,signoff run,$(SIGNOFF) run signoff/jorel.toml)

check: test rails area signoff

clean:
	rm -rf $(BUILD)
