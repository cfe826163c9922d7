`timescale 1ns / 1ps
module baize_ctrl_wake_tb;
  localparam int  SEEDS      = 64;
  localparam real TCLK       = 500.0;
  localparam int  FIRST_CONV = 26;   // 2 synchroniser and 24 wake edges from the release
  localparam int  LOAD_EDGE  = 3;    // first edge of the wake count, where a stored code is loaded
  localparam int  CONV       = 14;
  localparam real SETTLE     = 20.0; // gate netlists settle within a few unit delays
  localparam real CMP_DELAY  = 50.0;

  logic clk = 1'b0, rst_n = 1'b1, cmp = 1'b0, cal_skip = 1'b0, scan = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic chg, dis, sel, half, smp, strobe, valid;
  logic [4:0] trim;
  logic [7:0] esel, bead;

  baize_ctrl dut (.*);

  `include "wake_flops.vh"

  logic [27:0] outs;
  assign outs = {chg, dis, sel, trim, half, smp, strobe, esel, bead, valid};
  localparam logic [27:0] RESET_OUTS = {1'b0, 1'b1, 1'b0, 5'd0, 1'b0, 1'b0, 1'b0, 8'd0, 8'd0, 1'b0};
  localparam int TRIM_LSB = 20;

  // outputs wanted in the wake, and the bits that may leave their reset value on the way
  logic [27:0] want, may_move;

  int unsigned state;
  int  current_seed;
  int  bad_seeds = 0, seeds_run = 0;
  int  edges;
  bit  watch = 1'b0, bad = 1'b0;
  logic [FLOPS-1:0] seen_high = '0, seen_low = '0;
  int  target;
  logic [7:0] bead_target;

  // with consecutive seeds one low bit of $urandom came out the same every time, so a draw
  // takes upper bits
  function automatic int unsigned draw(input int unsigned n);
    return ($urandom(state) >> 12) % n;
  endfunction

  task automatic fault(input int seed, input string what);
    if (!bad) $display("seed %0d: %s", seed, what);
    bad = 1'b1;
  endtask

  function automatic bit off_course(input logic [27:0] o);
    for (int i = 0; i < 28; i++)
      if (o[i] !== RESET_OUTS[i] && !(may_move[i] && o[i] === want[i])) return 1'b1;
    return 1'b0;
  endfunction

  // Every output at its reset value from the reset to the first conversion, but trim, which
  // takes a stored code on LOAD_EDGE and holds it. The bits of a vector move one by one, so
  // each is judged alone.
  always @(outs or watch)
    if (watch && off_course(outs)) begin
      watch = 1'b0;
      fault(current_seed, $sformatf("output left its reset state at %0t before the first conversion: %b",
                                 $time, outs));
    end

  // comparator: the search must keep the target code; electrode k reads bead_target[k]
  always @(posedge strobe) begin
    #(CMP_DELAY);
    cmp = sel ? |(bead_target & esel) : (trim > target);
  end

  always @(posedge clk) edges++;

  bit running = 1'b0;
  task automatic clock_from(input real phase);
    fork
      begin
        #(phase);
        while (running) begin
          clk = 1'b1;
          #(TCLK / 2) clk = 1'b0;
          #(TCLK / 2);
        end
      end
    join_none
  endtask

  task automatic wait_edges(input int n);
    while (edges < n) @(posedge clk);
  endtask

  task automatic wake(input int seed);
    logic [FLOPS-1:0] bits;
    real wake_reset, phase, t0, release_at, to_edge;
    logic [4:0] code, stored;
    logic [7:0] beads;
    int valid_edge;

    // power-up state, inputs and timing of this seed
    for (int i = 0; i < FLOPS; i++) bits[i] = draw(2);
    cal_skip    = draw(2);
    trim_in     = draw(32);
    target      = draw(32);
    bead_target = draw(256);
    cmp         = draw(2);
    scan        = draw(2);
    wake_reset  = 60.0 + (draw(6000)) / 100.0;
    phase       = (draw(50000)) / 100.0;
    stored      = trim_in;
    bad = 1'b0;
    want        = RESET_OUTS;
    may_move    = '0;

    clk = 1'b0;
    rst_n = 1'b1;
    flop_start = bits;
    load_flops;
    if (read_flops() !== bits) fault(seed, "the flip-flops did not take their start values");
    seen_high |= bits;
    seen_low  |= ~bits;

    // wake reset: the logic rail comes up in reset, iso_n releases it at any phase of the clock
    t0 = $realtime;
    rst_n = 1'b0;
    release_at = t0 + wake_reset;
    // A release less than 5 ns ahead of a clock edge may take one cycle more through the
    // synchroniser in silicon, while the model always takes the edge, so it is moved clear of it.
    to_edge = t0 + phase - release_at;
    to_edge = to_edge - TCLK * $floor(to_edge / TCLK);
    if (to_edge < 5.0) release_at -= 10.0;
    running = 1'b1;
    clock_from(phase);
    #(SETTLE) watch = 1'b1;
    #(release_at - $realtime) rst_n = 1'b1;

    // edges counted from the release; trim_in moves after LOAD_EDGE and must be ignored
    edges = 0;
    for (int e = 1; e <= FIRST_CONV; e++) begin
      @(posedge clk);
      if (e == FIRST_CONV) watch = 1'b0;
      #(SETTLE);
      if (e == FIRST_CONV) break;
      if (outs !== want) fault(seed, $sformatf("outputs %b at edge %0d, want %b", outs, e, want));
      if (e == LOAD_EDGE - 1 && cal_skip) begin
        want[TRIM_LSB +: 5] = stored;
        may_move = want ^ RESET_OUTS;
      end
      if (e == LOAD_EDGE) trim_in = ~stored;
    end
    if (edges != FIRST_CONV) begin
      $display("seed %0d: %0d edges counted, %0d stepped", seed, edges, FIRST_CONV);
      $fatal(1, "bench broken");
    end
    code = cal_skip ? stored : 5'b10000;
    if ({smp, dis, chg, strobe, bead, valid} !== {4'b1100, 8'd0, 1'b0} || trim !== code
        || sel !== cal_skip || half !== cal_skip || esel !== {7'd0, cal_skip})
      fault(seed, $sformatf("first conversion not started at edge %0d: %b", FIRST_CONV, outs));

    // the whole sequence to the decision
    valid_edge = FIRST_CONV + ((cal_skip ? 0 : 5) + (scan ? 8 : 1)) * CONV;
    while (edges < valid_edge - 1) begin
      @(posedge clk);
      #(SETTLE);
      if (valid !== 1'b0) begin
        fault(seed, $sformatf("valid high at edge %0d, before %0d", edges, valid_edge));
        break;
      end
    end
    wait_edges(valid_edge);
    #(SETTLE);
    code = cal_skip ? stored : target;
    beads = scan ? bead_target : {7'd0, bead_target[0]};
    if (valid !== 1'b1 || bead !== beads || trim !== code || esel !== 8'd0)
      fault(seed, $sformatf("decision at edge %0d: valid %b bead %b (want %b) trim %0d (want %0d) esel %b",
                            edges, valid, bead, beads, trim, code, esel));
    running = 1'b0;
    wait fork;
    seeds_run++;
    if (bad) bad_seeds++;
  endtask

  initial begin
    for (int seed = 1; seed <= SEEDS; seed++) begin
      state = 32'h9e3779b9 * seed;
      current_seed = seed;
      wake(seed);
      #(TCLK);
    end
    // every flip-flop must have started at both values over the seeds
    if ((seen_high & seen_low) !== '1) begin
      $display("some flip-flop never started at both values: %b", seen_high & seen_low);
      $fatal(1, "bench broken");
    end
    $display("seeds = %0d", seeds_run);
    $display("bad_seeds = %0d", bad_seeds);
    $display("wake tb finished");
    $finish;
  end
endmodule
