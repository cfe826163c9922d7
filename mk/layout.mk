MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT  := $(BUILD)/layout
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout
layout: $(LAYOUT)/baize_core.gds

$(LAYOUT)/baize_core.gds: layout/baize_core.tcl
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/baize_core.tcl) \
	  > magic.log 2>&1 < /dev/null || { tail -30 magic.log; exit 1; }
	@grep -q '^baize_core:' $(LAYOUT)/magic.log || { tail -30 $(LAYOUT)/magic.log; exit 1; }
	@grep '^baize_core:' $(LAYOUT)/magic.log

layout-png: $(LAYOUT)/baize_core.gds
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT)/baize_core.gds doc/core_layout.png 1000
