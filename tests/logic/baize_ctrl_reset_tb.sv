`timescale 1ns / 1ps
module baize_ctrl_reset_tb;
  localparam real TCLK = 500.0;
  localparam real TCHK = 20.0;  // after an edge or the reset, for the unit delays of gate netlists
  localparam int  OUTS = 28;

  localparam int MODES = 4;     // {cal_skip, scan}
  localparam logic [4:0] STORED = 5'b10110;

  logic clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;

  // one instance in each mode, all from unknown flip-flops
  logic chg[MODES], dis[MODES], sel[MODES], half[MODES], smp[MODES], strobe[MODES], valid[MODES];
  logic [4:0] trim[MODES];
  logic [7:0] esel[MODES], bead[MODES];
  logic [OUTS-1:0] outs[MODES], bad[MODES];  // bits seen unknown after the reset fell
  for (genvar mode = 0; mode < MODES; mode++) begin : g_mode
    localparam bit SKIP = mode / 2;
    localparam bit SCAN = mode % 2;
    baize_ctrl dut (
        .clk, .rst_n, .cmp, .cal_skip(SKIP), .trim_in(SKIP ? STORED : 5'd0), .scan(SCAN),
        .chg(chg[mode]), .dis(dis[mode]), .sel(sel[mode]), .trim(trim[mode]), .half(half[mode]),
        .smp(smp[mode]), .strobe(strobe[mode]), .esel(esel[mode]), .bead(bead[mode]),
        .valid(valid[mode])
    );
    assign outs[mode] = {chg[mode], dis[mode], sel[mode], trim[mode], half[mode], smp[mode],
                         strobe[mode], esel[mode], bead[mode], valid[mode]};
  end

  task automatic look(input string when);
    for (int mode = 0; mode < MODES; mode++)
      for (int i = 0; i < OUTS; i++)
        if (outs[mode][i] === 1'bx || outs[mode][i] === 1'bz) begin
          if (!bad[mode][i])
            $display("unknown output bit %0d (of {chg,dis,sel,trim,half,smp,strobe,esel,bead,valid}, LSB 0) with cal_skip %0d scan %0d %s",
                     i, mode / 2, mode % 2, when);
          bad[mode][i] = 1'b1;
        end
  endtask

  int n_unknown;
  int n_before;

  initial begin
    for (int mode = 0; mode < MODES; mode++) bad[mode] = '0;
    #(TCHK);
    // the flip-flops must be seen unknown before the reset, or the bench proves nothing
    n_before = 0;
    for (int mode = 0; mode < MODES; mode++)
      for (int i = 0; i < OUTS; i++) if (outs[mode][i] === 1'bx) n_before++;
    if (n_before == 0) begin
      $display("no output unknown before the reset: flip-flops did not start unknown");
      $fatal(1, "bench broken");
    end
    rst_n = 1'b0;            // asynchronous reset, clock stopped
    #(TCHK) look("with the reset applied, clock stopped");
    repeat (4) begin         // clock running, still in reset
      #(TCLK / 2) clk = 1'b1;
      #(TCHK) look("in reset with the clock running");
      #(TCLK / 2 - TCHK) clk = 1'b0;
    end
    #(TCLK / 3) rst_n = 1'b1;
    repeat (220) begin       // a whole wake-up, calibration and eight decisions
      #(TCLK / 2) clk = 1'b1;
      #(TCHK) look("after the release");
      #(TCLK / 2 - TCHK) clk = 1'b0;
    end
    for (int mode = 0; mode < MODES; mode++)
      if (valid[mode] !== 1'b1 || (mode / 2 == 1 && trim[mode] !== STORED)) begin
        $display("mode %0d at the end: valid %b, trim %b: the run was too short or the stored code was lost",
                 mode, valid[mode], trim[mode]);
        $fatal(1, "bench broken");
      end
    n_unknown = 0;
    for (int mode = 0; mode < MODES; mode++)
      for (int i = 0; i < OUTS; i++) if (bad[mode][i]) n_unknown++;
    $display("unknown_outputs = %0d", n_unknown);
    $display("reset tb finished");
    $finish;
  end
endmodule
