PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD    := build

SCH  := $(wildcard xschem/*.sch)
NETS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCH))

.PHONY: all netlists clean test demo
all: netlists logic

netlists: $(NETS)

# xschem gets a writable HOME under build/ because CI has none, and undo_type memory lets
# several instances run at once
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

-include mk/*.mk

# only a SIGNOFF PASS line counts as signed off
# the blocks' configurations side by side first, each into a log of its own, then the channel's
test: all
	python3 -m pytest -q tests
	@mkdir -p $(BUILD)/test
	@rc=0; blocks=""; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml|signoff/baize.toml) continue;; esac; \
	  blocks="$$blocks $$c"; n=$$(basename $$c .toml); \
	  { signoff run $$c > $(BUILD)/test/$$n.log 2>&1; echo $$? > $(BUILD)/test/$$n.rc; } & \
	done; wait; \
	for c in $$blocks; do \
	  n=$$(basename $$c .toml); echo "==== signoff run $$c"; cat $(BUILD)/test/$$n.log; \
	  [ "$$(cat $(BUILD)/test/$$n.rc)" = 0 ] || rc=1; \
	done; \
	echo "==== signoff run signoff/baize.toml"; signoff run signoff/baize.toml || rc=1; \
	exit $$rc
	@echo "==== signoff/pending: what is not met or not built yet"; cat signoff/pending

# decide runs at tt and the timeline of two of them, and one scan wake at tt
DEMO_RUNS := $(BUILD)/signoff/baize.sim.decide/spec/decide
SCAN_RUNS := $(BUILD)/signoff/baize.sim.scan/spec/scan
demo: all
	signoff sim signoff/baize.toml decide --corner tt
	signoff sim signoff/baize.toml scan --corner tt --at cox=8p --samples 0
	@mkdir -p $(BUILD)/demo
	python3 tools/timeline.py $(BUILD)/demo/timeline.png \
	  $(DEMO_RUNS)/tt_cox_5p_rsol_50k $(DEMO_RUNS)/tt_cox_5p_rsol_400k
	python3 tools/scan_timeline.py $(BUILD)/demo/scan_timeline.png $(SCAN_RUNS)/tt_cox_8p

clean:
	rm -rf $(BUILD)
