# Magic layouts of the drawn blocks, and their pictures

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png drain-caps floorplan

DRAWN := trim_dac range_bias disc out_stage steer
DRAWN_GDS := $(DRAWN:%=build/layout/%.gds)

layout: $(DRAWN_GDS)

# Magic exits 0 after a script error, so each run is judged by the GDS and the LEF
# abstract that it leaves.
build/layout/%.gds: layout/%.tcl layout/folded_units.tcl layout/trim_dac.plan
	@mkdir -p $(@D)
	@rm -f $@ build/layout/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ && test -s build/layout/$*.lef || (cat build/layout/$*.log; rm -f $@; false)

layout-png: $(DRAWN_GDS)
	@for cell in $(DRAWN); do $(PYTHON_EXE) tools/render_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# wiring capacitance of each bit's drain net, a unit, from the extracted array
drain-caps: build/layout/trim_dac.gds
	signoff extract signoff/trim_dac.toml trim_dac
	$(PYTHON) -m tools.drain_caps build/extracted/trim_dac.spice

# the blocks' outlines and pixel_cfg's cell area placed in one pixel, as doc/floorplan.png;
# pixel_cfg's area comes from `make flow-pixel-cfg`
floorplan: $(DRAWN_GDS)
	@test -s build/flow/pixel_cfg/orfs/logs/sky130hd/pixel_cfg/base/6_report.json || $(MAKE) flow-pixel-cfg
	$(PYTHON) -m tools.floorplan doc/floorplan.png
