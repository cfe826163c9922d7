`timescale 1ns / 1ps
module baize_ctrl_tb;
  localparam real TCLK = 500.0;  // 2 MHz
  localparam real N0   = 15.0;   // fixed units under the trim
  localparam int  WAKE_END = 26; // 2 synchroniser and 24 wake edges from release
  localparam real TCHK = 20.0;   // check delay, gate netlists settle within a few ns

  logic rst_n;  // starts unknown, and its fall at time 0 is the power-on reset
  logic clk = 1'b0, cmp = 1'b0, cal_skip = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic chg, dis, sel, half, smp, strobe, bead, valid;
  logic [4:0] trim;

  baize_ctrl dut (.*);

  int  failures = 0;
  int  checked  = 0;
  bit  clk_run  = 1'b0;
  real target   = 0.0;  // threshold in units above N0
  real r_el     = 1.0;  // Relec / Rref

  always #(TCLK / 2) if (clk_run) clk = ~clk; else clk = 1'b0;

  // comparator latched at the strobe
  always @(posedge strobe) begin
    real i_chg, v;
    i_chg = N0 + trim + (half ? 0.5 : 0.0);
    v     = sel ? i_chg * r_el : i_chg;
    cmp   <= (v > N0 + target);
  end

  // trim, half and sel steady from charge to strobe
  logic [4:0] trim_at_chg;
  logic       half_at_chg, sel_at_chg;
  always @(posedge chg) {trim_at_chg, half_at_chg, sel_at_chg} = {trim, half, sel};
  always @(posedge strobe)
    if ({trim, half, sel} !== {trim_at_chg, half_at_chg, sel_at_chg}) begin
      failures++;
      $display("FAIL %0t: trim/half/sel moved between charge and strobe", $time);
    end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s", $time, what);
  endtask

  // safe state
  task automatic check_safe(input string when);
    if ({chg, dis, sel, smp, strobe, half, bead, valid} !== 8'b0100_0000 || trim !== 5'd0)
      fail($sformatf("%s: not the safe state: chg=%b dis=%b sel=%b smp=%b strobe=%b trim=%b half=%b bead=%b valid=%b",
                     when, chg, dis, sel, smp, strobe, trim, half, bead, valid));
  endtask

  // code that the search must keep
  function automatic int ideal_code(input real t);
    int c;
    if (t < 0.0) return 0;
    if (t >= 31.0) return 31;
    c = $rtoi(t);
    return c;
  endfunction

  // one wake-up, checked at every edge
  // abort_edge > 0 drops rst_n a quarter cycle after that edge and stops there
  task automatic run(input real t, input real r, input bit skip, input logic [4:0] tin,
                     input int abort_edge = 0);
    int nconv, last, code_exp[6], kept, bit_v, final_code;
    bit bead_exp;
    target   = t;
    r_el     = r;
    cal_skip = skip;
    trim_in  = tin;
    // reference search on the same model
    kept = 0;
    nconv = skip ? 1 : 6;
    if (skip) begin
      code_exp[0] = tin;
      final_code  = tin;
    end else begin
      for (int c = 0; c < 5; c++) begin
        bit_v       = 16 >> c;
        code_exp[c] = kept | bit_v;
        if (!(real'(code_exp[c]) > t)) kept = code_exp[c];
      end
      code_exp[5] = kept;
      final_code  = kept;
      if (kept != ideal_code(t)) fail($sformatf("bench's own search: %0d for t=%f", kept, t));
    end
    bead_exp = ((N0 + final_code + 0.5) * r > N0 + t);

    // reset with the clock stopped, released mid-cycle
    rst_n = 1'b0;
    #(TCLK);
    check_safe("in reset, clock stopped");
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #(TCLK / 3) rst_n = 1'b1;
    last = WAKE_END + 14 * nconv + 6;
    for (int e = 1; e <= last; e++) begin
      int m, c, k;
      @(posedge clk);
      if (e == 10 && skip) trim_in = ~tin;  // only the value at the end of the wake count
      if (e == 20 && skip) trim_in = tin;   // is taken
      if (abort_edge > 0 && e == abort_edge) begin
        #(TCLK / 4) rst_n = 1'b0;           // power-down mid-cycle
        #(TCHK) check_safe("at once after reset mid-conversion, no clock edge");
        #(TCLK) check_safe("reset held");
        clk_run = 1'b0;
        return;
      end
      #(TCHK);
      m = e - WAKE_END;
      if (m < 0) begin
        check_safe($sformatf("wake edge %0d", e));
        continue;
      end
      c = m / 14;
      k = m % 14;
      if (c < nconv) begin
        if (chg !== (k >= 2 && k <= 11)) fail($sformatf("chg at conv %0d cycle %0d", c, k));
        if (dis !== (k < 2))             fail($sformatf("dis at conv %0d cycle %0d", c, k));
        if (smp !== (k <= 11))           fail($sformatf("smp at conv %0d cycle %0d", c, k));
        if (strobe !== (k == 13))        fail($sformatf("strobe at conv %0d cycle %0d", c, k));
        if (sel !== (c == nconv - 1))    fail($sformatf("sel at conv %0d cycle %0d", c, k));
        if (half !== (c == nconv - 1))   fail($sformatf("half at conv %0d cycle %0d", c, k));
        if (trim !== 5'(code_exp[c]))
          fail($sformatf("trim %0d, want %0d at conv %0d cycle %0d (t=%f)", trim, code_exp[c], c, k, t));
        if (valid !== 1'b0 || bead !== 1'b0) fail($sformatf("bead/valid early at conv %0d", c));
      end else begin
        if ({chg, dis, sel, smp, strobe, half} !== 6'b010000)
          fail($sformatf("analog controls not idle after the decision, edge %0d", e));
        if (valid !== 1'b1) fail($sformatf("valid low at edge %0d", e));
        if (bead !== bead_exp)
          fail($sformatf("bead %b, want %b (t=%f r=%f code %0d)", bead, bead_exp, t, r, final_code));
        if (trim !== 5'(final_code)) fail($sformatf("trim %0d after the decision, want %0d", trim, final_code));
        if (e == last - 3) cmp = ~cmp;  // the comparator moving afterwards changes nothing
      end
    end
    if (!skip) checked++;
    clk_run = 1'b0;
  endtask

  initial begin
    int c;
    real frac;
    int seed;
    rst_n = 1'b0;
    #(TCHK) check_safe("power-on reset, no clock");
    // every code as the target, with r = 1.25 and 0.8 far from the trip on alternate sides
    for (c = 0; c < 32; c++) begin
      frac = 0.05 + 0.9 * ((c * 7) % 10) / 10.0;
      run(c + frac, (c % 2) ? 1.25 : 0.8, 1'b0, 5'd0);
      if (bead !== ((c % 2) == 1)) fail($sformatf("bead on the wrong side for code %0d", c));
    end
    // integers and range ends
    run(0.0, 1.25, 1'b0, 5'd0);
    run(16.0, 0.8, 1'b0, 5'd0);
    run(-0.6, 1.25, 1'b0, 5'd0);
    run(45.0, 0.8, 1'b0, 5'd0);
    // half unit
    run(20.3, 1.0, 1'b0, 5'd0);  // 20.5 > 20.3: bead
    if (bead !== 1'b1) fail("half unit missing: 20 + 1/2 should exceed 20.3");
    run(20.7, 1.0, 1'b0, 5'd0);  // 20.5 < 20.7: no bead
    if (bead !== 1'b0) fail("half unit too large: 20 + 1/2 should stay under 20.7");
    // fixed-seed random targets
    begin
      seed = 7;
      for (int i = 0; i < 16; i++) begin
        real t;
        t = $itor($urandom(seed) % 3400) / 100.0 - 1.0;  // -1 .. 33
        seed = seed + 1;
        run(t, (i % 2) ? 1.3 : 0.7, 1'b0, 5'd0);
      end
    end
    // stored-code mode
    run(10.2, 1.0, 1'b1, 5'd10);  // 10.5 > 10.2: bead
    if (bead !== 1'b1) fail("stored code 10: bead expected");
    run(10.2, 1.0, 1'b1, 5'd9);   // 9.5 < 10.2: no bead
    if (bead !== 1'b0) fail("stored code 9: no bead expected");
    run(3.0, 1.0, 1'b1, 5'd31);
    run(3.0, 1.0, 1'b1, 5'd0);
    run(3.0, 1.0, 1'b1, 5'b10101);
    // power-down mid-conversion, each leaving the safe state at once, then a full run
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 2 + 5);
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 3 + 13);
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 5 + 6);
    run(25.4, 1.25, 1'b1, 5'd7, WAKE_END + 3);
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 6 + 2);
    run(25.4, 1.25, 1'b0, 5'd0);
    if (trim !== 5'd25 || bead !== 1'b1 || valid !== 1'b1) fail("full run after power-down");
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $display("tb finished");
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL: time-out");
    $fatal(1, "time-out");
  end
endmodule
