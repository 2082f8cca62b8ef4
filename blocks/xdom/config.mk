# =============================================================================
# config.mk                  ORFS configuration of the xdom block
# =============================================================================

export DESIGN_NAME              = xdom
export DESIGN_NICKNAME          = xdom
export PLATFORM                 = sky130hd

BLOCK_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT_DIR  := $(abspath $(BLOCK_DIR)/../..)
VIEWS     ?= $(ROOT_DIR)/build

export VERILOG_FILES            = $(BLOCK_DIR)rtl/xdom.v
export SDC_FILE                 = $(BLOCK_DIR)xdom.sdc

# -----------------------------------------------------------------------------
# JOREL views
# -----------------------------------------------------------------------------

# every cell with a source module, unless the library's Makefile names them
JOREL_CELLS ?= $(shell cd $(ROOT_DIR) && python3 -m jorel.source)

export ADDITIONAL_LEFS          = $(VIEWS)/lef/jorel_site.lef $(foreach cell,$(JOREL_CELLS),$(VIEWS)/lef/$(cell).lef)
export ADDITIONAL_LIBS          = $(VIEWS)/lib/jorel__tt_025C_1v80.lib
export ADDITIONAL_GDS           = $(foreach cell,$(JOREL_CELLS),$(VIEWS)/block/gds/$(cell).gds)
export ADDITIONAL_SITES         = jorel_dbl

# -----------------------------------------------------------------------------
# Hierarchy
# -----------------------------------------------------------------------------

# The domain modules are kept, so every instance name starts with low/ or
# high/, which the floorplan and the crossing check read.
export SYNTH_HIERARCHICAL       = 1
export SYNTH_KEEP_MODULES       = xdom_low xdom_high

# -----------------------------------------------------------------------------
# Floorplan and power
# -----------------------------------------------------------------------------

export DIE_AREA                 = 0 0 61.64 54.40
export CORE_AREA                = 5.52 5.44 56.12 48.96
export FOOTPRINT_TCL            = $(BLOCK_DIR)floorplan.tcl
export PDN_TCL                  = $(BLOCK_DIR)pdn.tcl
export POST_PDN_TCL             = $(BLOCK_DIR)vddl.tcl
export POST_DETAIL_PLACE_TCL    = $(BLOCK_DIR)keepout.tcl
export POST_CTS_TCL             = $(BLOCK_DIR)cts.tcl
export PRE_FINAL_REPORT_TCL     = $(BLOCK_DIR)finish.tcl
export PLACE_DENSITY            = 0.35

export PWR_NETS_VOLTAGES        = VPWR 1.8 VDDL 1.2
export GND_NETS_VOLTAGES        = VGND 0.0

# -----------------------------------------------------------------------------
# Optimisation
# -----------------------------------------------------------------------------

# The resizer knows nothing of the domains, so a buffer it adds would take the
# supply of the row it lands in while serving the other domain's net.
export DONT_BUFFER_PORTS        = 1
export SKIP_CTS_REPAIR_TIMING   = 1
export SKIP_INCREMENTAL_REPAIR  = 1
export SKIP_ANTENNA_REPAIR      = 1
export OR_SEED                  = 1
