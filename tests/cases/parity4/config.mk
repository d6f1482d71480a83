export DESIGN_NAME = parity4
export PLATFORM = elkora_hv

export BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_HOME)/parity4.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# FLOORPLAN
# Six rows of 28.8 um, with the core corner on the track grid as in blocks/eq4.
export DIE_AREA = 0 0 36.48 32.56
export CORE_AREA = 3.84 4.07 32.64 28.49
export PLACE_DENSITY ?= 0.45
