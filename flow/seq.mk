# Sequencer through the stock flow

export DESIGN_NAME = seq

include $(dir $(lastword $(MAKEFILE_LIST)))block.mk

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
