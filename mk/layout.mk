# Magic layouts of the unit array and the range bias, and their pictures

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png drain-caps

layout: build/layout/trim_dac.gds build/layout/range_bias.gds

# Magic exits 0 after a script error, so each rule judges by the GDS and the LEF
# abstract that its run leaves.
build/layout/trim_dac.gds: layout/trim_dac.tcl layout/trim_dac.plan layout/folded_units.tcl
	@mkdir -p $(@D)
	@rm -f $@ build/layout/trim_dac.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trim_dac.tcl < /dev/null > build/layout/trim_dac.log 2>&1
	@test -s $@ && test -s build/layout/trim_dac.lef || (cat build/layout/trim_dac.log; rm -f $@; false)

build/layout/range_bias.gds: layout/range_bias.tcl layout/folded_units.tcl layout/trim_dac.plan
	@mkdir -p $(@D)
	@rm -f $@ build/layout/range_bias.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/range_bias.tcl < /dev/null > build/layout/range_bias.log 2>&1
	@test -s $@ && test -s build/layout/range_bias.lef || (cat build/layout/range_bias.log; rm -f $@; false)

layout-png: build/layout/trim_dac.gds build/layout/range_bias.gds
	$(PYTHON_EXE) tools/render_layout.py build/layout/trim_dac.gds doc/trim_dac_layout.png
	$(PYTHON_EXE) tools/render_layout.py build/layout/range_bias.gds doc/range_bias_layout.png

# wiring capacitance of each bit's drain net, a unit, from the extracted array
drain-caps: build/layout/trim_dac.gds
	signoff extract signoff/trim_dac.toml trim_dac
	$(PYTHON) -m tools.drain_caps build/extracted/trim_dac.spice
