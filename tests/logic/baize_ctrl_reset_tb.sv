`timescale 1ns / 1ps
module baize_ctrl_reset_tb;
  localparam real TCLK = 500.0;
  localparam real TCHK = 20.0;  // after an edge or the reset, for the unit delays of gate netlists

  logic clk = 1'b0, rst_n = 1'b1, cmp = 1'b0, cal_skip = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic chg, dis, sel, half, smp, strobe, bead, valid;
  logic [4:0] trim;

  baize_ctrl dut (.*);

  logic [12:0] outs, bad;  // bits seen unknown after the reset fell
  assign outs = {chg, dis, sel, trim, half, smp, strobe, bead, valid};

  task automatic look(input string when);
    for (int i = 0; i < 13; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) begin
        if (!bad[i]) $display("unknown output bit %0d (of {chg,dis,sel,trim,half,smp,strobe,bead,valid}, LSB 0) %s", i, when);
        bad[i] = 1'b1;
      end
  endtask

  int n_unknown;
  int n_before;

  initial begin
    bad = '0;
    #(TCHK);
    // the flip-flops must be seen unknown before the reset, or the bench proves nothing
    n_before = 0;
    for (int i = 0; i < 13; i++) if (outs[i] === 1'bx) n_before++;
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
    repeat (120) begin       // a whole wake-up, calibration and decision
      #(TCLK / 2) clk = 1'b1;
      #(TCHK) look("after the release");
      #(TCLK / 2 - TCHK) clk = 1'b0;
    end
    n_unknown = 0;
    for (int i = 0; i < 13; i++) if (bad[i]) n_unknown++;
    $display("unknown_outputs = %0d", n_unknown);
    $display("reset tb finished");
    $finish;
  end
endmodule
