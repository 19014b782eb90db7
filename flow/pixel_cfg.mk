# Pixel register through the stock flow

export DESIGN_NAME = pixel_cfg

include $(dir $(lastword $(MAKEFILE_LIST)))block.mk

# floorplan
# The kit's power grid puts its met4 and met5 straps 13.6 um in from the core edge
# and 13.6 um apart, so the core needs about 29 um each way to carry both VDD and
# VSS. At 35% utilization seven flops give only 27 um, so the core is set at about
# 32 by 30 um, which the routed block fills to a third. The pixel's budget counts the
# cell area, not this floorplan.
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4 4 36 36
export PLACE_DENSITY = 0.55

# The ports are short wires inside the pixel, so port buffers would only add area
# and two more gates on the path from OUT to HIT.
export DONT_BUFFER_PORTS = 1
