# The comparator in a core of five rows of 47 sites (22.56 um), 93 percent filled by its cells and taps as signoff
# counts them, the narrowest core that still holds a diode_2 on every input port.
include $(dir $(lastword $(MAKEFILE_LIST)))../../../blocks/eq4/config.mk

export DIE_AREA = 0 0 30.24 28.49
export CORE_AREA = 3.84 4.07 26.4 24.42
export PLACE_DENSITY = 0.95
