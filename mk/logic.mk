PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
BUILD    ?= build
LOGIC    := $(BUILD)/logic
HD       := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
HD_LIB   := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
HD_VLOG  := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
CTRL_SV  := rtl/baize_ctrl.sv
COSIM_SV := $(CTRL_SV) rtl/baize_ctrl_cosim.sv
IVERILOG := iverilog -g2012
# gate netlists with a unit delay a cell
GL_DEFS  := -DFUNCTIONAL -DUNIT_DELAY=\#1
# no power-management, probe or delay cells
DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *dly*

.PHONY: logic logic-cosim logic-cells logic-cells-update logic-test logic-smoke logic-cells-smoke

logic: logic-cosim logic-cells $(LOGIC)/baize_ctrl_tb.vvp $(LOGIC)/baize_ctrl_gl_tb.vvp \
       $(LOGIC)/baize_ctrl_reset.vvp $(LOGIC)/baize_ctrl_gl_reset.vvp

logic-cosim: $(LOGIC)/baize_ctrl_cosim.so $(LOGIC)/cosim_path.spice

# vlnggen names its library after the first *.v argument, hence the joined .v file (still
# parsed as SystemVerilog). It exits 0 on errors, and the library's presence is the test.
$(LOGIC)/baize_ctrl_cosim.so: $(COSIM_SV) mk/logic.mk
	@mkdir -p $(LOGIC)
	rm -rf $@ $(LOGIC)/baize_ctrl_cosim_obj_dir
	cat $(COSIM_SV) > $(LOGIC)/baize_ctrl_cosim.v
	cd $(LOGIC) && ngspice -n vlnggen -- --top-module baize_ctrl_cosim --build-jobs 2 \
	  baize_ctrl_cosim.v > vlnggen.log 2>&1; \
	  test -s baize_ctrl_cosim.so || { cat vlnggen.log; echo "vlnggen made no library"; exit 1; }

# absolute library path, so that d_cosim loads it from any run folder
$(LOGIC)/cosim_path.spice: $(LOGIC)/baize_ctrl_cosim.so
	printf '%s\n' '* written by mk/logic.mk: the Verilator library of baize_ctrl_cosim' \
	  '.model baize_logic_dut d_cosim simulation="$(abspath $<)"' > $@

# synthesis to kit cells at tt
$(LOGIC)/baize_ctrl_syn.json $(LOGIC)/baize_ctrl_syn.v &: $(CTRL_SV) mk/logic.mk
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -p "read_liberty -lib $(HD_LIB); \
	  read_slang $(CTRL_SV) --top baize_ctrl; synth -top baize_ctrl -flatten -nofsm; \
	  dfflibmap -liberty $(HD_LIB) $(DONT_USE); abc -liberty $(HD_LIB) $(DONT_USE); opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; check -assert; tee -q -o $(LOGIC)/synth_stat.txt stat -liberty $(HD_LIB); \
	  write_verilog -noattr -noexpr $(LOGIC)/baize_ctrl_syn.v; write_json $(LOGIC)/baize_ctrl_syn.json"

$(LOGIC)/baize_logic_cells.spice: $(LOGIC)/baize_ctrl_syn.json mk/logic_cells.py
	python3 mk/logic_cells.py $< $(HD_SPICE) $@

# the committed view must match the synthesis
logic-cells: $(LOGIC)/baize_logic_cells.spice
	@cmp -s $< spice/baize_logic_cells.spice || { \
	  echo "spice/baize_logic_cells.spice differs from $<: run make logic-cells-update"; exit 1; }

logic-cells-update: $(LOGIC)/baize_logic_cells.spice
	cp $< spice/baize_logic_cells.spice

# rtl and gate-level benches
$(LOGIC)/baize_ctrl_tb.vvp: $(CTRL_SV) tests/logic/baize_ctrl_tb.sv
	@mkdir -p $(LOGIC)
	$(IVERILOG) -o $@ $^ 2> $@.log || { cat $@.log; exit 1; }

$(LOGIC)/baize_ctrl_gl_tb.vvp: $(LOGIC)/baize_ctrl_syn.v tests/logic/baize_ctrl_tb.sv
	$(IVERILOG) $(GL_DEFS) -o $@ $(HD_VLOG) $^ 2> $@.log || { cat $@.log; exit 1; }

$(LOGIC)/baize_ctrl_reset.vvp: $(CTRL_SV) tests/logic/baize_ctrl_reset_tb.sv
	@mkdir -p $(LOGIC)
	$(IVERILOG) -o $@ $^ 2> $@.log || { cat $@.log; exit 1; }

$(LOGIC)/baize_ctrl_gl_reset.vvp: $(LOGIC)/baize_ctrl_syn.v tests/logic/baize_ctrl_reset_tb.sv
	$(IVERILOG) $(GL_DEFS) -o $@ $(HD_VLOG) $^ 2> $@.log || { cat $@.log; exit 1; }

logic-test: logic
	benches/logic_tb.sh
	benches/logic_reset.sh
	tests/logic/broken.sh

# tt models as signoff loads them, and the standard cells
$(LOGIC)/smoke_models.spice: mk/logic.mk
	@mkdir -p $(LOGIC)
	C=$(PDK_ROOT)/$(PDK)/libs.tech/combined; printf '%s\n' '* written by mk/logic.mk' \
	  '.param MC_MM_SWITCH=0' '.param MC_PR_SWITCH=0' '.param corner_factor=1' \
	  '.param process_mc_factor=1' '.param mismatch_factor=1' \
	  ".include $$C/continuous/parameters_fet_tt.spice" ".include $$C/continuous/parameters_res_nom.spice" \
	  ".include $$C/continuous/parameters_cap_nom.spice" ".include $$C/continuous/models_global.spice" \
	  ".include $$C/continuous/models_fet.spice" ".include $$C/continuous/models_bjt.spice" \
	  ".include $$C/continuous/models_diodes.spice" ".include $$C/continuous/models_resistors.spice" \
	  ".include $$C/continuous/models_capacitors.spice" ".include $$C/corners/tt.spice" \
	  ".include $$C/corners/tt/specialized_cells.spice" \
	  ".include $$C/rescap/res_typical__cap_typical.spice" \
	  ".include $$C/rescap/res_typical__cap_typical__lin.spice" '.temp 27' \
	  ".include $(HD_SPICE)" > $@

logic-smoke: logic-cosim $(LOGIC)/smoke_models.spice
	cd $(LOGIC) && ngspice -b $(abspath benches/logic_cosim_smoke.sp) > smoke.log 2>&1; \
	  grep -E '^(valid_rose|t_valid_us|smoke)' smoke.log; grep -q '^smoke = pass' smoke.log

# smoke deck on the kit-cell view
logic-cells-smoke: logic-cells $(LOGIC)/smoke_models.spice
	sed -e 's|^\.include \.\./build/logic/smoke_models.spice|.include $(abspath $(LOGIC))/smoke_models.spice|' \
	    -e 's|^\.include \.\./spice/baize_logic_cosim.spice|.include $(abspath spice/baize_logic_cells.spice)|' \
	    benches/logic_cosim_smoke.sp > $(LOGIC)/cells_smoke.sp
	@grep -q '^.include .*baize_logic_cells.spice' $(LOGIC)/cells_smoke.sp
	cd $(LOGIC) && ngspice -b cells_smoke.sp > cells_smoke.log 2>&1; \
	  grep -E '^(valid_rose|smoke)' cells_smoke.log; grep -q '^smoke = pass' cells_smoke.log
