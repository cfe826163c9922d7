`timescale 1ns / 1ps
module baize_ctrl_reset_tb;
  localparam real TCLK = 500.0;
  localparam real TCHK = 20.0;  // after an edge or the reset, for the unit delays of gate netlists
  localparam int  OUTS = 28;

  logic clk = 1'b0, rst_n = 1'b1, cmp = 1'b0, cal_skip = 1'b0;
  logic [4:0] trim_in = 5'd0;

  // one instance in each mode, both from unknown flip-flops
  logic chg[2], dis[2], sel[2], half[2], smp[2], strobe[2], valid[2];
  logic [4:0] trim[2];
  logic [7:0] esel[2], bead[2];
  logic [OUTS-1:0] outs[2], bad[2];  // bits seen unknown after the reset fell
  for (genvar mode = 0; mode < 2; mode++) begin : g_mode
    baize_ctrl dut (
        .clk, .rst_n, .cmp, .cal_skip, .trim_in, .scan(1'(mode)),
        .chg(chg[mode]), .dis(dis[mode]), .sel(sel[mode]), .trim(trim[mode]), .half(half[mode]),
        .smp(smp[mode]), .strobe(strobe[mode]), .esel(esel[mode]), .bead(bead[mode]),
        .valid(valid[mode])
    );
    assign outs[mode] = {chg[mode], dis[mode], sel[mode], trim[mode], half[mode], smp[mode],
                         strobe[mode], esel[mode], bead[mode], valid[mode]};
  end

  task automatic look(input string when);
    for (int mode = 0; mode < 2; mode++)
      for (int i = 0; i < OUTS; i++)
        if (outs[mode][i] === 1'bx || outs[mode][i] === 1'bz) begin
          if (!bad[mode][i])
            $display("unknown output bit %0d (of {chg,dis,sel,trim,half,smp,strobe,esel,bead,valid}, LSB 0) with scan %0d %s",
                     i, mode, when);
          bad[mode][i] = 1'b1;
        end
  endtask

  int n_unknown;
  int n_before;

  initial begin
    bad[0] = '0;
    bad[1] = '0;
    #(TCHK);
    // the flip-flops must be seen unknown before the reset, or the bench proves nothing
    n_before = 0;
    for (int mode = 0; mode < 2; mode++)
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
    if (valid[0] !== 1'b1 || valid[1] !== 1'b1) begin
      $display("valid not high in both modes at the end: the run was too short");
      $fatal(1, "bench broken");
    end
    n_unknown = 0;
    for (int mode = 0; mode < 2; mode++)
      for (int i = 0; i < OUTS; i++) if (bad[mode][i]) n_unknown++;
    $display("unknown_outputs = %0d", n_unknown);
    $display("reset tb finished");
    $finish;
  end
endmodule
