FLOW_HOME ?= /opt/orfs/flow
FLOW_OUT  := $(BUILD)/flow
FLOW_RUN  := $(FLOW_OUT)/reports/sky130hd/baize_ctrl/base
FLOW_SRC  := flow/config.mk flow/baize_ctrl.sdc flow/activity.tcl flow/corners.tcl rtl/baize_ctrl.sv
# the stock flow's stages race under a parallel make, so it runs as a make of its own, serially
ORFS      := env -u MAKEFLAGS -u MFLAGS TMPDIR=/tmp $(MAKE) -j1 --no-print-directory \
  -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_OUT)) NUM_CORES=2 PDK_ROOT=$(PDK_ROOT)

.PHONY: flow flow-clean

flow: $(FLOW_RUN)/6_corners.rpt

# the flow keeps its own stage stamps, so a changed source starts it again from synthesis
$(FLOW_RUN)/6_corners.rpt: $(FLOW_SRC) mk/flow.mk
	rm -rf $(FLOW_OUT)
	@mkdir -p $(FLOW_OUT)
	$(ORFS) finish > $(FLOW_OUT)/flow.log 2>&1 || { tail -30 $(FLOW_OUT)/flow.log; exit 1; }
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }

flow-clean:
	rm -rf $(FLOW_OUT)

# the flow's netlist in Icarus, every flip-flop started at random
WAKE     := $(BUILD)/wake
FLOW_NET := $(FLOW_OUT)/results/sky130hd/baize_ctrl/base/6_final.v

$(WAKE)/wake_flops.vh: $(FLOW_RUN)/6_corners.rpt mk/wake_flops.py
	@mkdir -p $(WAKE)
	python3 mk/wake_flops.py $(FLOW_NET) $@

$(WAKE)/baize_ctrl_wake.vvp: $(FLOW_RUN)/6_corners.rpt $(WAKE)/wake_flops.vh tests/logic/baize_ctrl_wake_tb.sv
	$(IVERILOG) $(GL_DEFS) -I$(WAKE) -o $@ $(HD_VLOG) $(FLOW_NET) tests/logic/baize_ctrl_wake_tb.sv \
	  2> $@.log || { cat $@.log; exit 1; }

all: flow $(WAKE)/baize_ctrl_wake.vvp
