# burnish-trim: build from source, the main job and the checks

CELLS := range_bias trim_dac disc out_stage steer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all netlists thresholds plots model seq-cosim unit-mismatch test pytest signoff signoff-long signoff-short pending run-times clean

all: netlists layout seq build/offgates.inc

netlists: $(NETLISTS)

# xschem exits non-zero on harmless warnings, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	-@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || (cat build/xschem/$*.log; rm -f $@; false)
	@echo "netlisted $*"

include mk/seq.mk
include mk/design_runs.mk
include mk/layout.mk
include mk/flow.mk
include mk/datasheet.mk

build/offgates.inc: tools/offgates.py
	$(PYTHON) -m tools.offgates $@

# threshold against code in both ranges at typical, as a table
thresholds: all
	signoff sim signoff/channel.toml transfer --corner tt --samples 0
	$(PYTHON) -m measure.table build/signoff/channel.sim.transfer/spec/transfer/tt/command.log

# threshold against code, as doc/transfer_tt.png
plots: thresholds
	$(PYTHON) -m tools.plot build/signoff/channel.sim.transfer/spec/transfer/tt/command.log \
		doc/transfer_tt.png "transfer bench, tt, every block extracted, no mismatch"

# the model's block runs and figures at typical
model: all
	signoff sim signoff/channel.toml model --corner tt --samples 0 --out build/model

# design runs outside CI: the sequencer alone through d_cosim, the unit's current
# mismatch over 200 instances in two mismatch draws, and transfer over 100 draws
seq-cosim: seq
	@mkdir -p build/seq-cosim
	sed "s|\$$ROOT|$(CURDIR)|g" tb/seq_cosim.sp > build/seq-cosim/seq_cosim.sp
	cd build/seq-cosim && ngspice -b seq_cosim.sp | grep ' = '

unit-mismatch:
	signoff sim signoff/channel.toml unit_mismatch --corner tt --samples 2 --out build/unit-mismatch

pytest: all
	$(PYTHON) -m pytest -q tests

# channel.toml takes most of the time, so the blocks' own configurations run beside it on two
# cores, one after another, and each group's output is printed whole when it ends
LONG_CONFIG := signoff/channel.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIG),$(CONFIGS))

signoff: all
	@$(MAKE) --no-print-directory -j2 --output-sync=target signoff-long signoff-short

signoff-long:
	@echo "== signoff run $(LONG_CONFIG)"
	@signoff run $(LONG_CONFIG) -j $(JOBS)

signoff-short:
	@set -e; for config in $(SHORT_CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j 2; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# time of every run that the last signoff run of each configuration left
run-times:
	$(PYTHON) -m tools.run_times $(CONFIGS:signoff/%.toml=build/signoff/%)

test: pytest signoff pending run-times

clean:
	rm -rf build
