# Design runs outside CI: transfer over mismatch, and the benches at the crossing corners

CHANNEL := signoff/channel.toml
PYTHON ?= python3
DESIGN_JOBS ?= 3
MISMATCH_SAMPLES ?= 100
CROSSING_CORNERS := ff_low_hot,ss_high_cold,sf_low_hot,fs_low_cold
CROSSING_BENCHES := disc_block dac_block testline channel
# disc_block reads its devices' operating points by name, which only the schematics keep
SCHEMATIC_BENCHES := disc_block

.PHONY: mismatch crossings $(CROSSING_BENCHES:%=crossings-%)

# transfer at typical over fixed-seed mismatch draws, summarized per range
mismatch:
	signoff sim $(CHANNEL) transfer --corner tt --samples $(MISMATCH_SAMPLES) -j $(DESIGN_JOBS) --out build/mismatch
	$(PYTHON) -m measure.mismatch build/mismatch --samples $(MISMATCH_SAMPLES)

# signoff sim exits 1 when a row of channel.toml misses at these corners, so every
# bench still runs and the target fails at the end
crossings:
	@status=0; for bench in $(CROSSING_BENCHES); do \
		$(MAKE) -f $(firstword $(MAKEFILE_LIST)) --no-print-directory crossings-$$bench DESIGN_JOBS=$(DESIGN_JOBS) || status=1; \
	done; exit $$status

# one bench at the four corners, each corner its own run, DESIGN_JOBS at a time
$(CROSSING_BENCHES:%=crossings-%): crossings-%:
	signoff sim $(CHANNEL) $* --corner $(CROSSING_CORNERS) --samples 0 -j $(DESIGN_JOBS) --out build/crossings_$* \
		$(if $(filter $*,$(SCHEMATIC_BENCHES)),--schematic)
