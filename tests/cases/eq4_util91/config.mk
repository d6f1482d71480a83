# The comparator in a core of five rows of 57 sites (27.36 um), 91 percent filled by its cells and taps as signoff
# counts them, with room left for a diode_2 on every input port.
include $(dir $(lastword $(MAKEFILE_LIST)))../../../blocks/eq4/config.mk

export DIE_AREA = 0 0 35.04 28.49
export CORE_AREA = 3.84 4.07 31.20 24.42
export PLACE_DENSITY = 0.95
