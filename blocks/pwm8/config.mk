export DESIGN_NAME = pwm8
export PLATFORM = elkora_hv

export BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_HOME)/pwm8.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION ?= 45
export PLACE_DENSITY ?= 0.55

# CLOCK TREE
# Port budgets follow the built tree, so timing is repaired after the SDC is read again in post_cts.tcl, which
# finds the SDC under a name of its own because the flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLOCK_HOME)/post_cts.tcl
export PWM8_SDC_FILE := $(SDC_FILE)

ifeq ($(origin NUM_CORES), undefined)
  export NUM_CORES := $(shell nproc)
endif
