# PROCESS AND LIBRARIES
export PROCESS = 130

# A library folder from make library holds its views in lef/, lib/ and gds/ beside this file, as the flow's own
# platforms do, and needs nothing else. In the repository the views are in views/ and the build.
ifneq ($(wildcard $(PLATFORM_DIR)/lef/elkora_hv.tlef),)
  ELKORA_LEF_DIR = $(PLATFORM_DIR)/lef
  ELKORA_MERGED_LEF = $(PLATFORM_DIR)/lef/elkora_hv_merged.lef
  ELKORA_LIB_DIR = $(PLATFORM_DIR)/lib
  ELKORA_GDS_DIR = $(PLATFORM_DIR)/gds
else
  export ELKORA_HOME ?= $(abspath $(PLATFORM_DIR)/../..)
  ELKORA_LEF_DIR = $(ELKORA_HOME)/views/lef
  ELKORA_MERGED_LEF = $(ELKORA_HOME)/build/platform/elkora_hv/elkora_hv_merged.lef
  ELKORA_LIB_DIR = $(ELKORA_HOME)/views/lib
  ELKORA_GDS_DIR = $(ELKORA_HOME)/build/gds
endif

export TECH_LEF ?= $(ELKORA_LEF_DIR)/elkora_hv.tlef
export SC_LEF ?= $(ELKORA_MERGED_LEF)

# CORNER picks the Liberty that the flow synthesises with. Placement, repair and timing read every corner of
# CORNERS, so that a block is repaired at the slow and the fast corner as well.
export CORNER ?= tt_025C_3v30
export CORNERS ?= tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60
export LIB_FILES ?= $(ELKORA_LIB_DIR)/elkora__$(CORNER).lib \
                    $(ADDITIONAL_LIBS)
$(foreach corner,$(sort $(CORNER) $(CORNERS)),\
  $(if $(wildcard $(ELKORA_LIB_DIR)/elkora__$(corner).lib),,\
    $(error no Liberty for corner $(corner) in $(ELKORA_LIB_DIR))))
$(foreach corner,$(CORNERS),$(eval export $(shell echo $(corner) | tr a-z A-Z)_LIB_FILES ?= \
  $(ELKORA_LIB_DIR)/elkora__$(corner).lib $(ADDITIONAL_LIBS)))

export GDS_FILES ?= $(wildcard $(ELKORA_GDS_DIR)/elkora__*.gds) \
                    $(ADDITIONAL_GDS)

# Row cells and spares are never logic. repair_antennas takes only an antenna cell that may be used, so
# elkora__diode_2 is left out; it has no output, so synthesis and repair_design cannot pick it.
export DONT_USE_CELLS += elkora__tap_1 elkora__fill_1 elkora__fill_2 elkora__fill_4 elkora__decap_4 \
                         elkora__spare_1

# Wider fills go in front, because filler_placement tries the masters in this order.
export FILL_CELLS ?= \
    elkora__fill_4 \
    elkora__fill_2 \
    elkora__fill_1

# SYNTHESIS
export TIEHI_CELL_AND_PORT = elkora__tiehilo_1 HI
export TIELO_CELL_AND_PORT = elkora__tiehilo_1 LO
export MIN_BUF_CELL_AND_PORTS = elkora__buf_1 A X

export ABC_DRIVER_CELL = elkora__buf_2
export ABC_LOAD_IN_FF = 10

# The Liberty is in ns and ABC takes ps.
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS := $(shell sed -nE "s/^set\s+clk_period\s+(\S+).*|.*-period\s+(\S+).*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1 * 1000}')
  endif
endif

# FLOORPLAN
export PLACE_SITE = elkora_hv
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/pre_floorplan.tcl

export TAP_CELL_NAME = elkora__tap_1
export TAP_DISTANCE = 14.4
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# PLACE
export PLACE_DENSITY ?= 0.60

# ROUTE
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/rowcells.tcl
export MIN_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# repair_antennas takes elkora__diode_2, the library's one CORE ANTENNACELL, by the kit's antenna rules in the
# technology LEF, after global and after detailed routing.

# FINISHING
export KLAYOUT_TECH_FILE = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyt
export GDS_LAYER_MAP = $(PLATFORM_DIR)/elkora_hv.map
