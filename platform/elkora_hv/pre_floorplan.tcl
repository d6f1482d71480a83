source $::env(PLATFORM_DIR)/keep_spares.tcl
source $::env(PLATFORM_DIR)/core_area.tcl
