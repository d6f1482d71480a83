export DESIGN_NAME = pwm8
export PLATFORM = elkora_hv

export BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_HOME)/pwm8.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# SYNTHESIS
# ABC's area script maps the counter and comparator in about two thirds of the cells of its speed script, and the
# block still closes at 100 MHz.
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION ?= 45
export PLACE_DENSITY ?= 0.55

# CLOCK TREE
# Leaves of buf_8 over small clusters keep the slew at the clock pins within 150 ps at tt_025C_3v30.
export CTS_BUF_LIST = elkora__buf_8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 40

# Port budgets follow the built tree, so timing is repaired after the SDC is read again in post_cts.tcl, which
# finds the SDC under a name of its own because the flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLOCK_HOME)/post_cts.tcl
export PWM8_SDC_FILE := $(SDC_FILE)

ifeq ($(origin NUM_CORES), undefined)
  export NUM_CORES := $(shell nproc)
endif
