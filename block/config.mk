# Avdyn R1 block for OpenROAD-flow-scripts

export DESIGN_NAME = avdyn_block
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
AVDYN_BUILD ?= $(abspath $(BLOCK_DIR)/../build)

export VERILOG_FILES = $(BLOCK_DIR)/avdyn_block.v
export SDC_FILE = $(AVDYN_BUILD)/block/avdyn_block.sdc

# Avdyn views
export ADDITIONAL_LEFS = $(AVDYN_BUILD)/lef/avdyn.lef
export ADDITIONAL_GDS = $(wildcard $(AVDYN_BUILD)/gds/avd_*.gds)
export ADDITIONAL_TYP_LIBS = $(AVDYN_BUILD)/views/avdyn_tt.lib
export ADDITIONAL_SLOW_LIBS = $(AVDYN_BUILD)/views/avdyn_ss.lib

# Keep synthesis and the resizer from using any Avdyn cell
AVDYN_CELLS := $(shell sed -n 's/^MACRO //p' $(AVDYN_BUILD)/lef/avdyn.lef 2> /dev/null)
ifeq ($(AVDYN_CELLS),)
  $(error $(AVDYN_BUILD)/lef/avdyn.lef names no cell; run make layouts in the Avdyn folder first)
endif
export DONT_USE_CELLS += $(AVDYN_CELLS)

# Pins of every cell sit on 0.48 um columns and 0.42 um rows
export MAKE_TRACKS = $(BLOCK_DIR)/../views/avdyn_tracks.tcl

# Double-height rows for the DCO slices, held back from pdngen, and the slices fixed with their taps
export ADDITIONAL_SITES = AvdynDoubleSite
export PRE_PDN_TCL = $(BLOCK_DIR)/../views/avdyn_hide_double_rows.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/../views/avdyn_restore_double_rows.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(BLOCK_DIR)/place_slices.tcl

# Plain fill cells, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60
export OR_SEED = 7
