# =============================================================================
# Makefile                   JOREL library build, tests and sign-off
# =============================================================================

CELLS   ?= jorel_clamp0_1 jorel_clamp1_1 jorel_lsbuf_lh_cmls_1 jorel_lsbuf_lh_en_1
SOURCE  ?= pdkmaster
JOBS    ?= 2
VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
JOREL   := env PYTHONPATH=$(CURDIR) $(PYTHON) -m jorel
SIGNOFF ?= signoff
BUILD   := build

export PDK_ROOT ?= /opt/pdk

# run a step and print its elapsed time, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; echo "=== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells views sources tables extract characterise lib test test-built rails check-rails area \
        signoff check kit-comparison clean

all: characterise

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
# [[rebuilt]] compares with these. The source path is always named here, so a
# PDKMaster that fails to load stops the build instead of falling back. The
# shifters take minutes each to place and route, so cells run in parallel.
cells: setup
	@$(call timed,retarget,printf '%s\n' $(CELLS) | xargs -P $(JOBS) -I CELL $(JOREL) retarget CELL --source $(SOURCE) --out $(BUILD))

views: cells characterise
	@for kind in cells lef cdl verilog lib; do \
	    mkdir -p $$kind && cp $(BUILD)/$$kind/* $$kind/; \
	done

# Source tables of every source cell, written by the PDKMaster path
sources: setup
	@$(call timed,source tables,$(JOREL) source-tables --out $(BUILD)/sources)

tables: sources
	@mkdir -p sources && cp $(BUILD)/sources/*.json sources/

extract: cells
	@$(call timed,extract,$(SIGNOFF) extract signoff/jorel.toml)

# Liberty of every corner, the sleep views and the Verilog models, from the
# netlists that signoff extract writes; one ngspice session per corner.
characterise: extract
	@$(call timed,characterise,$(JOREL) characterise --extracted $(BUILD)/extracted --lef $(BUILD)/lef \
	    --out $(BUILD)/lib --verilog $(BUILD)/verilog --work $(BUILD)/characterise)

lib: characterise
	@mkdir -p lib verilog && cp $(BUILD)/lib/*.lib lib/ && cp $(BUILD)/verilog/*.v verilog/

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

test: setup
	@$(call timed,unit tests,$(PYTHON) -m pytest -q -p no:cacheprovider -m "not built" tests)

# Tests that compare characterised figures with second simulations
test-built: characterise
	@$(call timed,characterisation tests,$(PYTHON) -m pytest -q -p no:cacheprovider -m built tests)

rails: cells check-rails

check-rails:
	@$(call timed,check-rails,$(JOREL) check-rails $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(CELLS))))

# Stand-in for the spec's area rows, which signoff measures on the drawn
# bounding box rather than on the cell outline (see signoff/pending).
area: cells
	@$(call timed,check-area,$(JOREL) check-area $(CELLS))

signoff: cells sources characterise
	@$(call timed,signoff run,$(SIGNOFF) run signoff/jorel.toml)

check: test rails area test-built signoff

# Comparison with the kit from the benches of the last signoff run, which it
# does not start
kit-comparison: setup
	@$(call timed,kit-comparison,$(JOREL) kit-comparison --run $(BUILD)/signoff/jorel --out doc/kit_comparison.rst)

clean:
	rm -rf $(BUILD)
