`timescale 1ns / 1ps
module baize_ctrl_tb;
  localparam real TCLK = 500.0;  // 2 MHz
  localparam real N0   = 15.0;   // fixed units under the trim
  localparam int  WAKE_END = 26; // 2 synchroniser and 24 wake edges from release
  localparam int  LOAD_EDGE = 3; // first edge of the wake count, where a stored code is loaded
  localparam real TCHK = 20.0;   // check delay, gate netlists settle within a few ns

  logic rst_n;  // starts unknown, and its fall at time 0 is the power-on reset
  logic clk = 1'b0, cmp = 1'b0, cal_skip = 1'b0, scan = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic chg, dis, sel, half, smp, strobe, valid;
  logic [4:0] trim;
  logic [7:0] esel, bead;

  baize_ctrl dut (.*);

  int  failures = 0;
  int  checked  = 0;
  bit  clk_run  = 1'b0;
  real target   = 0.0;  // threshold in units above N0
  real r_el [0:7];      // Relec / Rref of each electrode

  always #(TCLK / 2) if (clk_run) clk = ~clk; else clk = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s", $time, what);
  endtask

  function automatic int electrode(input logic [7:0] onehot);
    for (int k = 0; k < 8; k++) if (onehot === 8'(1 << k)) return k;
    return -1;
  endfunction

  // comparator latched at the strobe, on the electrode that esel selects
  always @(posedge strobe) begin
    real i_chg, v;
    int  k;
    i_chg = N0 + trim + (half ? 0.5 : 0.0);
    v     = i_chg;
    if (sel) begin
      k = electrode(esel);
      if (k < 0) fail($sformatf("strobe on the electrode path with esel %b", esel));
      else v = i_chg * r_el[k];
    end
    cmp <= (v > N0 + target);
  end

  // trim, half, sel and esel steady from charge to strobe
  logic [4:0] trim_at_chg;
  logic [7:0] esel_at_chg;
  logic       half_at_chg, sel_at_chg;
  always @(posedge chg) {trim_at_chg, half_at_chg, sel_at_chg, esel_at_chg} = {trim, half, sel, esel};
  always @(posedge strobe)
    if ({trim, half, sel, esel} !== {trim_at_chg, half_at_chg, sel_at_chg, esel_at_chg})
      fail("trim/half/sel/esel moved between charge and strobe");

  // esel moves only just after a clock edge or the reset, never between
  realtime last_edge = 0.0;
  always @(posedge clk or negedge rst_n) last_edge = $realtime;
  always @(esel)
    if ($realtime - last_edge > TCHK) fail($sformatf("esel moved to %b between clock edges", esel));

  // safe state, with trim at its reset value or at a stored code loaded in the wake
  task automatic check_idle(input string when, input logic [4:0] trim_want);
    if ({chg, dis, sel, smp, strobe, half, valid} !== 7'b0100_000 || trim !== trim_want
        || esel !== 8'd0 || bead !== 8'd0)
      fail($sformatf("%s: not the safe state with trim %b: chg=%b dis=%b sel=%b smp=%b strobe=%b trim=%b half=%b esel=%b bead=%b valid=%b",
                     when, trim_want, chg, dis, sel, smp, strobe, trim, half, esel, bead, valid));
  endtask

  task automatic check_safe(input string when);
    check_idle(when, 5'd0);
  endtask

  // code that the search must keep
  function automatic int ideal_code(input real t);
    int c;
    if (t < 0.0) return 0;
    if (t >= 31.0) return 31;
    c = $rtoi(t);
    return c;
  endfunction

  // One wake-up, checked at every edge. In single mode r is electrode 0's ratio and the other
  // electrodes would read a bead if they were ever decided. In scan mode electrode k has ratio r
  // where pattern[k] is set and 1/r where it is clear. abort_edge > 0 drops rst_n a quarter
  // cycle after that edge and stops there. toggle inverts scan at edges where it must be ignored,
  // and cal_skip after LOAD_EDGE. trim_in carries ~tin but at LOAD_EDGE of a stored-code run.
  task automatic run(input real t, input real r, input bit skip, input logic [4:0] tin,
                     input int abort_edge = 0, input bit sc = 1'b0, input logic [7:0] pattern = 8'h00,
                     input bit toggle = 1'b0);
    int ncal, ndec, nconv, last, code_exp[6], kept, bit_v, final_code;
    logic [7:0] bead_exp, esel_prev;
    target   = t;
    cal_skip = skip;
    trim_in  = ~tin;
    scan     = sc;
    for (int k = 0; k < 8; k++)
      r_el[k] = sc ? (pattern[k] ? r : 1.0 / r) : (k == 0 ? r : 1.5);
    // reference search on the same model
    kept = 0;
    ncal = skip ? 0 : 5;
    ndec = sc ? 8 : 1;
    nconv = ncal + ndec;
    if (skip) begin
      final_code = tin;
    end else begin
      for (int c = 0; c < 5; c++) begin
        bit_v       = 16 >> c;
        code_exp[c] = kept | bit_v;
        if (!(real'(code_exp[c]) > t)) kept = code_exp[c];
      end
      final_code = kept;
      if (kept != ideal_code(t)) fail($sformatf("bench's own search: %0d for t=%f", kept, t));
    end
    bead_exp = '0;
    for (int k = 0; k < ndec; k++) bead_exp[k] = ((N0 + final_code + 0.5) * r_el[k] > N0 + t);

    // reset with the clock stopped, released mid-cycle
    rst_n = 1'b0;
    #(TCLK);
    check_safe("in reset, clock stopped");
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #(TCLK / 3) rst_n = 1'b1;
    last = WAKE_END + 14 * nconv + 6;
    esel_prev = esel;
    for (int e = 1; e <= last; e++) begin
      int m, c, k, d, done;
      @(posedge clk);
      if (toggle && e == 8) scan = ~sc;     // only the value at the end of the wake count counts
      if (toggle && e == 20) scan = sc;
      if (toggle && e == WAKE_END + 14 * ncal + 3) scan = ~sc;  // and it is ignored afterwards
      if (abort_edge > 0 && e == abort_edge) begin
        #(TCLK / 4) rst_n = 1'b0;           // power-down mid-cycle
        #(TCHK) check_safe("at once after reset mid-conversion, no clock edge");
        #(TCLK) check_safe("reset held");
        clk_run = 1'b0;
        return;
      end
      #(TCHK);
      // inputs moved clear of the edges; the stored code and cal_skip count only at LOAD_EDGE
      if (skip && e == LOAD_EDGE - 1) trim_in = tin;
      if (skip && e == LOAD_EDGE) trim_in = ~tin;
      if (toggle && e == LOAD_EDGE) cal_skip = ~skip;
      m = e - WAKE_END;
      if (m < 0) begin
        if (e < LOAD_EDGE) check_safe($sformatf("wake edge %0d", e));
        else check_idle($sformatf("wake edge %0d", e), skip ? tin : 5'd0);
        esel_prev = esel;
        continue;
      end
      c = m / 14;
      k = m % 14;
      d = c - ncal;                        // decision number, negative in calibration
      done = (d < 0) ? 0 : (d > ndec ? ndec : d);
      if (c < nconv) begin
        if (chg !== (k >= 2 && k <= 11)) fail($sformatf("chg at conv %0d cycle %0d", c, k));
        if (dis !== (k < 2))             fail($sformatf("dis at conv %0d cycle %0d", c, k));
        if (smp !== (k <= 11))           fail($sformatf("smp at conv %0d cycle %0d", c, k));
        if (strobe !== (k == 13))        fail($sformatf("strobe at conv %0d cycle %0d", c, k));
        if (sel !== (d >= 0))            fail($sformatf("sel at conv %0d cycle %0d", c, k));
        if (half !== (d >= 0))           fail($sformatf("half at conv %0d cycle %0d", c, k));
        if (esel !== (d >= 0 ? 8'(1 << d) : 8'd0))
          fail($sformatf("esel %b at conv %0d cycle %0d", esel, c, k));
        if (trim !== 5'(d < 0 ? code_exp[c] : final_code))
          fail($sformatf("trim %0d, want %0d at conv %0d cycle %0d (t=%f)", trim,
                         d < 0 ? code_exp[c] : final_code, c, k, t));
        if (valid !== 1'b0) fail($sformatf("valid early at conv %0d", c));
        if (bead !== (bead_exp & 8'((1 << done) - 1)))
          fail($sformatf("bead %b at conv %0d cycle %0d, want %b", bead, c, k, bead_exp & 8'((1 << done) - 1)));
        if (esel !== esel_prev && !(k == 0 && dis === 1'b1))
          fail($sformatf("esel moved off the edge that starts a discharge, conv %0d cycle %0d", c, k));
        if (k == 1) cmp = ~cmp;  // the comparator is read only at the end of a conversion
      end else begin
        if ({chg, dis, sel, smp, strobe, half} !== 6'b010000)
          fail($sformatf("analog controls not idle after the decision, edge %0d", e));
        if (valid !== 1'b1) fail($sformatf("valid low at edge %0d", e));
        if (esel !== 8'd0) fail($sformatf("esel %b after the last decision, edge %0d", esel, e));
        if (esel !== esel_prev && m != 14 * nconv)
          fail($sformatf("esel fell off the edge where valid rises, edge %0d", e));
        if (bead !== bead_exp)
          fail($sformatf("bead %b, want %b (t=%f r=%f code %0d)", bead, bead_exp, t, r, final_code));
        if (trim !== 5'(final_code)) fail($sformatf("trim %0d after the decision, want %0d", trim, final_code));
        if (e == last - 3) cmp = ~cmp;  // the comparator moving afterwards changes nothing
      end
      esel_prev = esel;
    end
    if (!skip) checked++;
    clk_run = 1'b0;
    scan    = 1'b0;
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
      if (bead !== 8'((c % 2) == 1)) fail($sformatf("bead on the wrong side for code %0d", c));
    end
    // integers and range ends
    run(0.0, 1.25, 1'b0, 5'd0);
    run(16.0, 0.8, 1'b0, 5'd0);
    run(-0.6, 1.25, 1'b0, 5'd0);
    run(45.0, 0.8, 1'b0, 5'd0);
    // half unit
    run(20.3, 1.0, 1'b0, 5'd0);  // 20.5 > 20.3: bead
    if (bead !== 8'd1) fail("half unit missing: 20 + 1/2 should exceed 20.3");
    run(20.7, 1.0, 1'b0, 5'd0);  // 20.5 < 20.7: no bead
    if (bead !== 8'd0) fail("half unit too large: 20 + 1/2 should stay under 20.7");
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
    if (bead !== 8'd1) fail("stored code 10: bead expected");
    run(10.2, 1.0, 1'b1, 5'd9);   // 9.5 < 10.2: no bead
    if (bead !== 8'd0) fail("stored code 9: no bead expected");
    run(3.0, 1.0, 1'b1, 5'd31);
    run(3.0, 1.0, 1'b1, 5'd0);
    run(3.0, 1.0, 1'b1, 5'b10101);
    // power-down mid-conversion, each leaving the safe state at once, then a full run
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 2 + 5);
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 3 + 13);
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 5 + 6);
    run(25.4, 1.25, 1'b1, 5'd7, WAKE_END + 3);
    run(25.4, 1.25, 1'b1, 5'd19, LOAD_EDGE + 2);  // a stored code loaded, the wake cut short
    run(25.4, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 6 + 2);
    run(25.4, 1.25, 1'b0, 5'd0);
    if (trim !== 5'd25 || bead !== 8'd1 || valid !== 1'b1) fail("full run after power-down");

    // scan with calibration, a bead pattern over the eight electrodes
    run(12.6, 1.25, 1'b0, 5'd0, 0, 1'b1, 8'b1010_0101);
    if (bead !== 8'b1010_0101 || trim !== 5'd12) fail("scan 12.6: beads 10100101 expected");
    run(3.2, 1.3, 1'b0, 5'd0, 0, 1'b1, 8'b0101_1010);
    if (bead !== 8'b0101_1010) fail("scan 3.2: beads 01011010 expected");
    run(27.9, 1.25, 1'b0, 5'd0, 0, 1'b1, 8'b1111_1111);
    run(0.4, 1.25, 1'b0, 5'd0, 0, 1'b1, 8'b0000_0000);
    run(18.5, 1.25, 1'b0, 5'd0, 0, 1'b1, 8'b0000_0001);
    run(31.5, 1.25, 1'b0, 5'd0, 0, 1'b1, 8'b1000_0000);
    run(20.3, 1.0, 1'b0, 5'd0, 0, 1'b1, 8'b0110_1001);  // half unit in every decision
    if (bead !== 8'hff) fail("scan 20.3 at r = 1: 20 + 1/2 should exceed 20.3 on every electrode");
    run(20.7, 1.0, 1'b0, 5'd0, 0, 1'b1, 8'b0110_1001);
    if (bead !== 8'h00) fail("scan 20.7 at r = 1: 20 + 1/2 should stay under 20.7 on every electrode");
    begin
      int pattern_seed;
      seed = 11;
      for (int i = 0; i < 8; i++) begin
        real t;
        logic [7:0] p;
        t = $itor($urandom(seed) % 3200) / 100.0;  // 0 .. 32
        pattern_seed = seed + 100;
        p = 8'($urandom(pattern_seed) >> 12);
        seed = seed + 1;
        run(t, (i % 2) ? 1.3 : 1.25, 1'b0, 5'd0, 0, 1'b1, p);
        if (bead !== p) fail($sformatf("scan random %0d: beads %b, want %b", i, bead, p));
      end
    end
    // a single wake after a scan leaves bead[7:1] clear
    run(9.5, 0.8, 1'b0, 5'd0, 0, 1'b1, 8'b1111_1110);
    run(9.5, 1.25, 1'b0, 5'd0);
    if (bead !== 8'd1) fail("single wake after a scan: bead 00000001 expected");

    // scan from a stored code
    run(10.2, 1.25, 1'b1, 5'd10, 0, 1'b1, 8'b1100_1010);
    if (bead !== 8'b1100_1010 || trim !== 5'd10) fail("scan from stored code 10: beads 11001010 expected");
    run(10.2, 1.0, 1'b1, 5'd9, 0, 1'b1, 8'b1111_1111);  // 9.5 < 10.2 everywhere
    if (bead !== 8'h00) fail("scan from stored code 9 at r = 1: no bead expected");
    run(3.0, 1.25, 1'b1, 5'd31, 0, 1'b1, 8'b0011_1100);
    run(3.0, 1.25, 1'b1, 5'b10101, 0, 1'b1, 8'b1001_0110);

    // scan and cal_skip toggled within a wake: scan counts only at the end of the wake count,
    // cal_skip only at the first edge of the wake count
    run(14.3, 1.25, 1'b0, 5'd0, 0, 1'b1, 8'b0111_0110, 1'b1);
    run(14.3, 1.25, 1'b1, 5'd14, 0, 1'b1, 8'b1000_1001, 1'b1);
    run(14.3, 1.25, 1'b0, 5'd0, 0, 1'b0, 8'b0000_0000, 1'b1);
    if (bead !== 8'd1 || valid !== 1'b1) fail("single wake with scan raised late: bead 00000001 expected");
    run(14.3, 0.8, 1'b1, 5'd14, 0, 1'b0, 8'b0000_0000, 1'b1);

    // power-down mid-scan, then a new wake
    run(22.2, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 8 + 5, 1'b1, 8'b1011_0011);
    run(22.2, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 12 + 13, 1'b1, 8'b1011_0011);
    run(22.2, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 5 + 1, 1'b1, 8'b1011_0011);
    run(22.2, 1.25, 1'b1, 5'd22, WAKE_END + 14 * 4, 1'b1, 8'b1011_0011);
    run(22.2, 1.25, 1'b0, 5'd0, 0, 1'b1, 8'b0100_1100);
    if (bead !== 8'b0100_1100 || trim !== 5'd22 || valid !== 1'b1) fail("full scan after power-down");
    run(22.2, 1.25, 1'b0, 5'd0, WAKE_END + 14 * 9 + 7, 1'b1, 8'b1011_0011);
    run(22.2, 0.8, 1'b0, 5'd0);
    if (bead !== 8'd0 || valid !== 1'b1) fail("single wake after a scan cut short: bead 00000000 expected");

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
