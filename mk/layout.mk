MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT  := $(BUILD)/layout
LEF     := $(BUILD)/lef
PYTHON_EXE ?= python3

# every layout/baize_*.tcl draws the block of its name
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/baize_*.tcl))

.PHONY: layout layout-png
all: layout
layout: $(foreach c,$(DRAWN),$(LAYOUT)/$(c).gds)

# each block in a folder of its own, so that blocks can be drawn side by side
$(LAYOUT)/%.gds: layout/%.tcl layout/rows.tcl layout/strips.tcl layout/paint.tcl
	@rm -rf $(LAYOUT)/$* && mkdir -p $(LAYOUT)/$* $(LEF)
	cd $(LAYOUT)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  > magic.log 2>&1 < /dev/null || { tail -30 magic.log; exit 1; }
	@grep -q '^$*:' $(LAYOUT)/$*/magic.log || { tail -30 $(LAYOUT)/$*/magic.log; exit 1; }
	@grep '^$*:' $(LAYOUT)/$*/magic.log
	mv $(LAYOUT)/$*/$*.lef $(LEF)/$*.lef
	mv $(LAYOUT)/$*/$*.gds $@

# doc/NAME_layout.png for each drawn block (baize_ left off the name)
layout-png: $(foreach c,$(DRAWN),$(LAYOUT)/$(c).gds)
	@set -e; for c in $(DRAWN); do \
	  $(PYTHON_EXE) tools/layout_png.py $(LAYOUT)/$$c.gds doc/$${c#baize_}_layout.png 1000; \
	done

# doc/floorplan.png: the channel's blocks where a drawn top would place them
.PHONY: floorplan
floorplan: layout flow
	python3 tools/floorplan.py $(LEF) $(BUILD)/flow/results/sky130hd/baize_ctrl/base/6_final.def doc/floorplan.png
