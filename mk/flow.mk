# Sequencer through the kit's stock flow, into build/flow

.PHONY: flow
flow:
	flow/seq_flow.sh
