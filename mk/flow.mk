# Strobe-clocked blocks through the kit's stock flow, into build/flow/DESIGN

.PHONY: flow flow-seq flow-pixel-cfg
flow: flow-seq flow-pixel-cfg

flow-seq:
	flow/block_flow.sh seq

flow-pixel-cfg:
	flow/block_flow.sh pixel_cfg
