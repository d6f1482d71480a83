# The comparator in a core of five rows of 48 sites (23.04 um), 91 percent filled by its cells and taps as signoff
# counts them, with room left for a diode_2 on every input port.
include $(dir $(lastword $(MAKEFILE_LIST)))../../../blocks/eq4/config.mk

export DIE_AREA = 0 0 30.72 28.49
export CORE_AREA = 3.84 4.07 26.88 24.42
export PLACE_DENSITY = 0.95
