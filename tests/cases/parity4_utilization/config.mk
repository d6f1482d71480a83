# parity4 floorplanned from CORE_UTILIZATION alone, as a new block's first run would be.
export DESIGN_NAME = parity4
export PLATFORM = elkora_hv

export BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_HOME)/../parity4/parity4.v
export SDC_FILE = $(BLOCK_HOME)/../parity4/constraint.sdc

export CORE_UTILIZATION = 60
