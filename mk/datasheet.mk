# Datasheet plots: transfer and testline at the specification's corners, no mismatch

DATASHEET_CONFIG := signoff/channel.toml
DATASHEET_CORNERS := tt,slow_cold,fast_hot
DATASHEET_BENCHES := transfer testline
PYTHON ?= python3
DESIGN_JOBS ?= 3

.PHONY: datasheet

# signoff sim exits 1 for a run that failed and also for a binding row it missed (a stretch
# row never counts, and it does not read signoff/pending). A miss is printed and drawn, so
# only an exit without a missed row stops here, and the generator then fails on any log or
# row that a failed run left out.
datasheet: all
	@mkdir -p build/datasheet
	@for bench in $(DATASHEET_BENCHES); do \
		out=build/datasheet/$$bench; \
		echo "signoff sim $(DATASHEET_CONFIG) $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j $(DESIGN_JOBS) --out $$out"; \
		{ signoff sim $(DATASHEET_CONFIG) $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j $(DESIGN_JOBS) \
			--out $$out 2>&1; echo $$? > $$out.status; } | tee $$out.txt; \
		status=$$(cat $$out.status); \
		if [ "$$status" != 0 ] && ! { [ "$$status" = 1 ] && grep -q '^row [^,]*, missed' $$out.txt; }; then \
			echo "datasheet: signoff sim $$bench exited $$status and missed no row, so a run or the set-up failed"; exit 1; \
		fi; \
	done
	$(PYTHON) -m tools.datasheet_plots build/datasheet doc
