# =============================================================================
# Makefile                   JOREL library build, tests and sign-off
# =============================================================================

# Every cell with a source module, read with the system Python because the
# virtual environment may not exist yet
CELLS   ?= $(shell python3 -m jorel.source)
SOURCE  ?= pdkmaster
JOBS    ?= 2
VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
JOREL   := env PYTHONPATH=$(CURDIR) $(PYTHON) -m jorel
SIGNOFF ?= signoff
BUILD   := build
SEARCH  := jorel/retarget/_search.so

ifeq ($(strip $(CELLS)),)
$(error no cells: python3 -m jorel.source printed none)
endif

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# run a step and print its elapsed time, keeping its exit status
timed = start=$$(date +%s); $(2); status=$$?; echo "=== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells bench-retarget views sources tables extract characterise lib glb glb-doc glb-classes bench-decks benches test test-built rails check-rails check-access area \
        block-gds block-synth block-pdn block check-crossings check-vddl sim-xdom block-timing \
        check-sleep-nodes signoff check kit-comparison clean

all: characterise block

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup: $(VENV)/.done $(SEARCH)

$(VENV)/.done: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The router's inner loops, which jorel/retarget/native.py loads; plain -O2,
# never -march=native, so the library is the same on every host.
$(SEARCH): jorel/retarget/search.c
	$(CC) -O2 -std=c99 -Wall -Wextra -Werror -shared -fPIC -o $@ $<

# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

# Each cell is retargeted into build/; the committed views are copies that
# [[rebuilt]] compares with these. The source path is always named here, so a
# PDKMaster that fails to load stops the build instead of falling back.
cells: setup
	@$(call timed,retarget,printf '%s\n' $(CELLS) | xargs -P $(JOBS) -I CELL $(JOREL) retarget CELL --source $(SOURCE) --out $(BUILD))

# Each cell retargeted once, one after another on one core, with the time of
# each step and the placements tried; a benchmark, not a test
bench-retarget: setup
	@$(JOREL) bench-retarget $(CELLS) --out $(BUILD)/bench-retarget

views: cells characterise
	@for kind in mag lef cdl verilog lib; do \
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

# Gate-length study: every core cell at settings 1.0, 1.2 and 1.4, each
# variant retargeted and extracted in its own run folder under build/glb;
# [[rebuilt]] compares the committed table with the one made here.
glb: extract
	@$(call timed,glb,$(JOREL) glb --source $(SOURCE) --out $(BUILD)/glb/glb_study.rst)

glb-doc: glb
	@cp $(BUILD)/glb/glb_study.rst doc/

# Class settings of the central cells: a device sweep across the model
# bins, then one-class variants of each cell. About half an hour on 8
# cores, so make check leaves it out; its table is committed.
glb-classes: extract
	@$(call timed,glb-classes,env PYTHONPATH=$(CURDIR) $(PYTHON) -m jorel.study.class_sweep --out doc/glb_classes.rst)

# Decks of the delay, swing and sequence benches and the cell entries of the
# sign-off configuration, generated from the cell tables; [[rebuilt]]
# compares the committed ones with these.
bench-decks: setup
	@$(JOREL) bench-decks --out $(BUILD)/benches >/dev/null

benches: bench-decks
	@cp $(BUILD)/benches/*.sp benches/ && cp $(BUILD)/benches/jorel_cells.toml signoff/

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

test: setup
	@$(call timed,unit tests,$(PYTHON) -m pytest -q -p no:cacheprovider -m "not built and not sim" tests)

# Tests that compare characterised figures with second simulations, and
# that run the sleep method on the test cases
test-built: characterise
	@$(call timed,characterisation tests,$(PYTHON) -m pytest -q -p no:cacheprovider -m "built or sim" tests)

rails: cells check-rails check-access

# Every node that drives a gate is held by a conducting device at each
# stable sleep state that the characteriser found
check-sleep-nodes: characterise
	@$(call timed,check-sleep-nodes,$(JOREL) check-sleep-nodes --points $(BUILD)/characterise/points \
	    $(addprefix $(BUILD)/extracted/,$(addsuffix .spice,$(CELLS))))

check-rails:
	@$(call timed,check-rails,$(JOREL) check-rails $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(CELLS))))

# Every signal pin must hold an mcon that the block's detailed router can reach
check-access:
	@$(call timed,check-access,$(JOREL) check-access $(addprefix $(BUILD)/lef/,$(addsuffix .lef,$(CELLS))))

# Stand-in for the CELL_area rows of JOREL Architecture section 8.2, which
# signoff measures on the drawn bounding box rather than on the cell outline
# (see signoff/pending).
area: cells
	@$(call timed,check-area,$(JOREL) check-area $(CELLS))

# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

BLOCK   := $(BUILD)/block
XDOM    := $(BLOCK)/results/sky130hd/xdom/base
ORFS     = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/xdom/config.mk \
           WORK_HOME=$(CURDIR)/$(BLOCK) VIEWS=$(CURDIR)/$(BUILD) JOREL_CELLS="$(CELLS)" NUM_CORES=$(JOBS)
MAGIC    = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEF     ?= $(XDOM)/6_final.def

# GDS of each cell as Magic writes it from the .mag view
block-gds:
	@mkdir -p $(BLOCK)/gds
	@for cell in $(CELLS); do \
	    CELL=$$cell FOLDER=$(BUILD)/mag GDS=$(BLOCK)/gds/$$cell.gds $(MAGIC) scripts/mag2gds.tcl </dev/null >$(BLOCK)/gds/$$cell.log 2>&1 \
	        || { echo "block-gds: $$cell failed, see $(BLOCK)/gds/$$cell.log"; exit 1; }; \
	done

# Netlist only; the views in build/ must exist
block-synth:
	@$(call timed,block synthesis,$(ORFS) clean_synth synth >$(BLOCK)-synth.log 2>&1 || { tail -20 $(BLOCK)-synth.log; exit 1; })

check-crossings:
	@$(call timed,check-crossings,$(JOREL) check-crossings $(XDOM)/1_2_yosys.v --library signoff/jorel_cells.toml)

# Floorplan and power grid to a DEF, with the VDDL strap drawn
block-pdn: block-synth
	@$(call timed,block floorplan,$(ORFS) floorplan >$(BLOCK)-floorplan.log 2>&1 || { tail -20 $(BLOCK)-floorplan.log; exit 1; })
	@RESULTS=$(CURDIR)/$(XDOM) DEF_OUT=$(CURDIR)/$(BLOCK)/xdom_pdn.def openroad -no_init -exit blocks/xdom/pdn_def.tcl >$(BLOCK)-pdn-def.log 2>&1 \
	    || { tail -20 $(BLOCK)-pdn-def.log; exit 1; }

check-vddl:
	@$(call timed,check-vddl,$(JOREL) check-vddl $(DEF))

block: block-gds block-pdn check-crossings
	@$(call timed,block flow,$(ORFS) >$(BLOCK)-flow.log 2>&1 || { tail -30 $(BLOCK)-flow.log; exit 1; })

sim-xdom:
	@$(call timed,sim-xdom,JOREL_MODELS=$(BUILD)/verilog bash blocks/xdom/sim/run.sh $(XDOM)/6_final.odb $(BLOCK)/sim)

block-timing:
	@$(call timed,block timing,$(JOREL) block-timing --results $(XDOM) --liberty $(BUILD)/lib --work $(BLOCK)/timing --out reports/xdom_timing.md)

block-checks: block sim-xdom block-timing
	@$(call timed,check-vddl,$(JOREL) check-vddl $(BLOCK)/xdom_pdn.def && $(JOREL) check-vddl $(XDOM)/6_final.def)

signoff: cells sources bench-decks characterise block glb
	@$(call timed,signoff run,$(SIGNOFF) run signoff/jorel.toml)

check: test rails area test-built check-sleep-nodes block-checks signoff

# Comparison with the kit from the benches of the last signoff run, which it
# does not start
kit-comparison: setup
	@$(call timed,kit-comparison,$(JOREL) kit-comparison --run $(BUILD)/signoff/jorel --out doc/kit_comparison.rst)

clean:
	rm -rf $(BUILD)
