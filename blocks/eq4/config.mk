export DESIGN_NAME = eq4
export PLATFORM = elkora_hv

export BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export ELKORA_HOME ?= $(abspath $(BLOCK_HOME)/../..)
export PLATFORM_DIR = $(ELKORA_HOME)/platform/elkora_hv

export VERILOG_FILES = $(BLOCK_HOME)/eq4.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_spares.tcl

# FLOORPLAN
# Eight rows of 38.4 um. The core corner lies on the track grid (0.48 um across, 0.37 um up), so the routing
# tracks cross every cell's pins.
export DIE_AREA = 0 0 46.08 40.7
export CORE_AREA = 3.84 4.07 42.24 36.63
export PLACE_DENSITY ?= 0.45

ifeq ($(origin NUM_CORES), undefined)
  export NUM_CORES := $(shell nproc)
endif
