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
# At 45 and 50 percent the placer left one site between a buf_1 and a nand2_1, whose n diffusions are then 1.065 um
# apart. Magic's check regenerates HVNTM from the diffusion and leaves that gap at 0.695 um, under hvntm.2's 0.7.
export CORE_UTILIZATION ?= 55
export PLACE_DENSITY ?= 0.55

# CLOCK TREE
# Leaves of buf_8 with at most 8 sinks each keep the slew at the clock pins within 150 ps at tt_025C_3v30. With
# 10 sinks a leaf it was 163 ps. pre_cts.tcl sets the leaf size.
export CTS_BUF_LIST = elkora__buf_8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 40
export PRE_CTS_TCL = $(BLOCK_HOME)/pre_cts.tcl

# Port budgets follow the built tree, so timing is repaired after the SDC is read again in post_cts.tcl, which
# finds the SDC under a name of its own because the flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLOCK_HOME)/post_cts.tcl
export PWM8_SDC_FILE := $(SDC_FILE)

# The router's result depends on its thread count, and runs/signoff.csv holds the figures of two threads, so the
# block routes on two unless NUM_CORES is set.
export NUM_CORES ?= 2
