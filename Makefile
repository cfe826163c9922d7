# baize-sampler: builds every view that the benches and sign-off read, into build/.
#   make            netlists of every xschem leaf cell, and the logic's libraries (mk/*.mk)
#   make netlists   only the xschem netlists
#   make clean
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD    := build

SCH  := $(wildcard xschem/*.sch)
NETS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCH))

.PHONY: all netlists clean test demo
all: netlists logic

netlists: $(NETS)

# One netlist a leaf cell, as a .subckt. xschem wants a writable $HOME/.xschem: it gets one
# of its own under build/, so that an empty HOME (CI) works; undo_type memory lets many start at once.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

-include mk/*.mk

# The project's test command (README): own tests, then the sign-off of every configuration in
# signoff/, then the list of what is not met yet. Only a SIGNOFF PASS line is signed off.
test: all
	python3 -m pytest -q tests
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "==== signoff run $$c"; signoff run $$c; \
	done
	@echo "==== signoff/pending: what is not met or not built yet"; cat signoff/pending

# The channel at typical: wakes for 50 and 400 kOhm (Cox 5 and 8 pF), decisions and wake time
# printed by the decide bench, the timeline drawn from two of the runs.
DEMO_RUNS := $(BUILD)/signoff/baize.sim.decide/spec/decide
demo: all
	signoff sim signoff/baize.toml decide --corner tt
	@mkdir -p $(BUILD)/demo
	python3 tools/timeline.py $(BUILD)/demo/timeline.png \
	  $(DEMO_RUNS)/tt_cox_5p_rsol_50k $(DEMO_RUNS)/tt_cox_5p_rsol_400k

clean:
	rm -rf $(BUILD)
