export DESIGN_NAME = eq4
export PLATFORM = elkora_hv

export BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_HOME)/eq4.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# FLOORPLAN
# Eight rows of 38.4 um. The core corner lies on the track grid (0.48 um across, 0.37 um up), so the routing
# tracks cross every cell's pins.
export DIE_AREA = 0 0 46.08 40.7
export CORE_AREA = 3.84 4.07 42.24 36.63
export PLACE_DENSITY ?= 0.45

# The router's result depends on its thread count, and runs/signoff.csv holds the figures of two threads, so the
# block routes on two unless NUM_CORES is set.
export NUM_CORES ?= 2
