# OpenROAD-flow-scripts configuration of olt_osf5 on the ihp-sg13g2 platform; `oltap block` passes
# OLTAP_ROOT (the project's root), OLTAP_BUILD (its build folder), OLTAP_CELLS (the cell table's cells) and
# WORK_HOME (build/block)
ifeq ($(OLTAP_ROOT),)
  $(error olt_osf5: OLTAP_ROOT is not set; run the block with `oltap block`)
endif
ifeq ($(OLTAP_BUILD),)
  $(error olt_osf5: OLTAP_BUILD is not set; run the block with `oltap block`)
endif
ifeq ($(OLTAP_CELLS),)
  $(error olt_osf5: OLTAP_CELLS is not set; run the block with `oltap block`)
endif

export DESIGN_NAME = olt_osf5
export DESIGN_NICKNAME = olt_osf5
export PLATFORM = ihp-sg13g2

BLOCK_DIR = $(OLTAP_ROOT)/block/olt_osf5

export VERILOG_FILES = $(BLOCK_DIR)/olt_osf5.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# the cells as now drawn and characterised, from build/
export ADDITIONAL_LEFS = $(foreach cell,$(OLTAP_CELLS),$(OLTAP_BUILD)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(OLTAP_CELLS),$(OLTAP_BUILD)/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(OLTAP_BUILD)/lib/oltap_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OLTAP_BUILD)/lib/oltap_slow_1p08V_125C.lib
export CORNERS = typ slow

# instantiated by name only; the resizer and the synthesis map must never pick them
export DONT_USE_CELLS += olt_*
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_cells.tcl

# core origin on the 0.48 um site and on the row height from the die's origin; 96 um wide for two TopMetal1
# straps of the platform's grid, and 25 rows. The margins of 20 um and more keep the power ring about 4 um
# inside the die's edge: at 17.8 um it came within 1.3 um, and the detailed router took 25 iterations to
# clear a spacing fault between clk and VDD there.
export DIE_AREA = 0 0 136.32 139.86
export CORE_AREA = 20.16 22.68 116.16 117.18

export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl
export FILL_CELLS = olt_fill

export PLACE_DENSITY = 0.60
