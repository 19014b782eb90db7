# Magic layout of the unit array, and its picture

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/trim_dac.gds

# Magic exits 0 after a script error, so the rule judges by the GDS it leaves.
build/layout/trim_dac.gds: layout/trim_dac.tcl layout/trim_dac.plan
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trim_dac.tcl < /dev/null > build/layout/trim_dac.log 2>&1
	@test -s $@ || (cat build/layout/trim_dac.log; false)

layout-png: build/layout/trim_dac.gds
	$(PYTHON_EXE) tools/render_layout.py $< doc/trim_dac_layout.png
