# Icarus image of the sequencer for ngspice d_cosim (simulation="ivlng")

SEQ_RTL := rtl/seq.sv rtl/pixel_cfg.sv
SEQ_VVP := build/seq/seq.vvp

.PHONY: seq
seq: $(SEQ_VVP)

# The image must hold the bench wrapper alone as its root, because d_cosim takes
# the ports of the first root module it finds.
$(SEQ_VVP): $(SEQ_RTL) tb/seq_pixel.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s seq_pixel -o $@ $(SEQ_RTL) tb/seq_pixel.sv

# logic benches in Icarus, the same runs as the seq and seq_reset rows
.PHONY: seq-bench seq-reset
seq-bench:
	sh tb/run.sh bench

seq-reset:
	sh tb/run.sh reset
