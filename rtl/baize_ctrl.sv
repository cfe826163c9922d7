// baize_ctrl: the channel's sequencer and 5-bit SAR trim search, on the gated logic rail vdd_d.
// 2 MHz clock (0.5 us a cycle). Every output is a flip-flop output (dis through one inverter on
// its flop), so no output glitches.
//
// Bit convention. The charge current is I = Iu * (N0 + trim + half/2): a higher code charges to
// a higher voltage. cmp = 1 when the buffered sample is above the threshold (vbuf > vth).
// Calibration is a SAR search, MSB first: a trial sets its bit on top of the bits kept so far,
// and keeps it while cmp = 0 (vbuf < vth). The kept code is thus the largest code whose
// reference voltage stays at or below vth (truncation); the half unit, on only in the decision
// conversion, turns that into rounding (+-1/2 LSB).
//
// Timeline, in clock cycles (rising edges), from the release of rst_n:
//   2 cycles          reset synchroniser (two flip-flops on clk)
//   24 cycles         wake count: bias start-up, vth and buffer settle           12.0 us
//   5 x 14 cycles     calibration, sel = 0 (reference), half = 0, trial codes     35.0 us
//   1 x 14 cycles     decision, sel = 1 (electrode), half = 1, kept code           7.0 us
//   then              bead and valid set on the edge that ends the decision; bead, valid and
//                     trim held until reset, analog controls idle.
//   24 + 70 + 14 = 108 cycles = 54 us after the synchroniser.
//   With cal_skip = 1: trim_in is loaded on the edge that ends the wake count and the decision
//   follows at once (24 + 14 cycles = 19 us).
// One conversion, 14 cycles (cycle k starts on the k-th edge of the conversion):
//   0-1   discharge: dis = 1, smp = 1 (switch closed also clears the hold cap), chg = 0
//   2-11  charge 5 us: chg = 1, smp = 1, dis = 0
//   12    hold: smp = 0, chg = 0 (both fall on one edge; the analog side opens the switch first)
//   13    strobe = 1; cmp is taken on the edge that ends cycle 13 (the comparator's SR latch
//         holds it from the strobe's rising edge).
//   sel, trim and half change only on the edge that starts cycle 0 and hold through the strobe.
// Reset and idle (the isolation safe state): chg 0, dis 1, sel 0, smp 0, strobe 0, trim 0,
// half 0, bead 0, valid 0. Every flip-flop's reset value is 0 (dis is stored inverted), so an
// all-zero register state is the reset state, which a two-state simulator starts in.
module baize_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low: the wake reset (vdd_d up)
    input  logic       cmp,       // 1 when vbuf > vth, held by the comparator's SR latch
    input  logic       cal_skip,  // 1: load trim_in after the wake count, no calibration
    input  logic [4:0] trim_in,   // stored code
    output logic       chg,       // charge current on
    output logic       dis,       // discharge electrode and reference
    output logic       sel,       // 0: reference impedance, 1: electrode
    output logic [4:0] trim,      // the code in use (after the decision: the code kept)
    output logic       half,      // half unit on (decision conversion only)
    output logic       smp,       // sampling switch closed
    output logic       strobe,    // comparator clock
    output logic       bead,      // decision: 1 = bead (Rsol above Rref)
    output logic       valid      // bead is valid
);
  localparam int WAKE_CYCLES = 24;  // 12 us: reference start-up limit 10 us, plus margin
  localparam int CONV_CYCLES = 14;  // 2 discharge + 10 charge + 1 hold + 1 strobe
  localparam int CAL_BITS    = 5;   // one conversion a trim bit

  typedef enum logic [1:0] {
    WAKE = 2'd0,  // synchroniser and wake count; also the reset state
    CAL  = 2'd1,  // calibration conversions on the reference
    DEC  = 2'd2,  // decision conversion on the electrode
    DONE = 2'd3   // result held until reset
  } phase_t;

  logic [1:0] sync_q;       // reset synchroniser: sync_q[1] = 1 two edges after release
  phase_t     phase_q, phase_d;
  logic [4:0] cnt_q, cnt_d; // wake cycle (0..23) or conversion cycle (0..13)
  logic [2:0] bit_q, bit_d; // calibration conversion: trial bit 4 - bit_q
  logic [4:0] code_q, code_d;
  logic       bead_q, bead_d, valid_q, valid_d;
  logic       chg_q, dis_n_q, sel_q, half_q, smp_q, strobe_q;

  // Asynchronous assertion, release through two flip-flops.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};

  function automatic logic [4:0] bit_mask(input logic [2:0] b);
    return 5'b10000 >> b;
  endfunction

  // Next state.
  always_comb begin
    phase_d = phase_q;
    cnt_d   = cnt_q;
    bit_d   = bit_q;
    code_d  = code_q;
    bead_d  = bead_q;
    valid_d = valid_q;
    case (phase_q)
      WAKE:
        if (sync_q[1]) begin
          if (cnt_q == 5'(WAKE_CYCLES - 1)) begin
            cnt_d = '0;
            if (cal_skip) begin
              phase_d = DEC;
              code_d  = trim_in;
            end else begin
              phase_d = CAL;
              bit_d   = '0;
              code_d  = bit_mask(3'd0);  // first trial: MSB alone
            end
          end else begin
            cnt_d = cnt_q + 5'd1;
          end
        end
      CAL:
        if (cnt_q == 5'(CONV_CYCLES - 1)) begin
          cnt_d = '0;
          // Keep the trial bit while vbuf < vth (cmp = 0), drop it otherwise.
          code_d = cmp ? (code_q & ~bit_mask(bit_q)) : code_q;
          if (bit_q == 3'(CAL_BITS - 1)) begin
            phase_d = DEC;
          end else begin
            bit_d  = bit_q + 3'd1;
            code_d = code_d | bit_mask(bit_q + 3'd1);  // next trial on top of the kept bits
          end
        end else begin
          cnt_d = cnt_q + 5'd1;
        end
      DEC:
        if (cnt_q == 5'(CONV_CYCLES - 1)) begin
          cnt_d   = '0;
          phase_d = DONE;
          bead_d  = cmp;
          valid_d = 1'b1;
        end else begin
          cnt_d = cnt_q + 5'd1;
        end
      default: ;  // DONE: hold
    endcase
  end

  // The analog controls are decoded from the next state and registered, so each changes only
  // on a clock edge and comes straight from a flip-flop.
  logic conv_d;
  assign conv_d = (phase_d == CAL) || (phase_d == DEC);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_q  <= WAKE;
      cnt_q    <= '0;
      bit_q    <= '0;
      code_q   <= '0;
      bead_q   <= 1'b0;
      valid_q  <= 1'b0;
      chg_q    <= 1'b0;
      dis_n_q  <= 1'b0;
      sel_q    <= 1'b0;
      half_q   <= 1'b0;
      smp_q    <= 1'b0;
      strobe_q <= 1'b0;
    end else begin
      phase_q  <= phase_d;
      cnt_q    <= cnt_d;
      bit_q    <= bit_d;
      code_q   <= code_d;
      bead_q   <= bead_d;
      valid_q  <= valid_d;
      chg_q    <= conv_d && (cnt_d >= 5'd2) && (cnt_d <= 5'd11);
      dis_n_q  <= conv_d && (cnt_d >= 5'd2);
      sel_q    <= (phase_d == DEC);
      half_q   <= (phase_d == DEC);
      smp_q    <= conv_d && (cnt_d <= 5'd11);
      strobe_q <= conv_d && (cnt_d == 5'd13);
    end

  assign chg    = chg_q;
  assign dis    = ~dis_n_q;
  assign sel    = sel_q;
  assign trim   = code_q;
  assign half   = half_q;
  assign smp    = smp_q;
  assign strobe = strobe_q;
  assign bead   = bead_q;
  assign valid  = valid_q;
endmodule
