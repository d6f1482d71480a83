# The comparator on its own floorplan, placed at a density of 0.65.
include $(dir $(lastword $(MAKEFILE_LIST)))../../../blocks/eq4/config.mk

export PLACE_DENSITY = 0.65
