module baize_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // wake reset, asynchronous
    input  logic       cmp,       // vbuf > vth
    input  logic       cal_skip,
    input  logic [4:0] trim_in,
    input  logic       scan,      // 0 electrode 0 alone, 1 electrodes 0 to 7
    output logic       chg,
    output logic       dis,
    output logic       sel,       // 0 reference, 1 electrode
    output logic [4:0] trim,
    output logic       half,
    output logic       smp,
    output logic       strobe,
    output logic [7:0] esel,      // one-hot electrode select
    output logic [7:0] bead,
    output logic       valid
);
  localparam int WAKE_CYCLES = 24;  // 12 us against the 10 us start-up limit
  localparam int CONV_CYCLES = 14;
  localparam int CAL_BITS    = 5;

  typedef enum logic [1:0] {
    WAKE = 2'd0,
    CAL  = 2'd1,
    DEC  = 2'd2,
    DONE = 2'd3
  } phase_t;

  logic [1:0] sync_q;
  phase_t     phase_q, phase_d;
  logic [4:0] cnt_q, cnt_d;
  logic [2:0] bit_q, bit_d;  // trial bit is 4 - bit_q
  logic [4:0] code_q, code_d;
  logic       skip_q, skip_d;
  logic       scan_q, scan_d;
  logic [7:0] esel_q, esel_d, bead_q, bead_d;
  logic       valid_q, valid_d;
  logic       chg_q, dis_n_q, sel_q, half_q, smp_q, strobe_q;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};

  function automatic logic [4:0] bit_mask(input logic [2:0] b);
    return 5'b10000 >> b;
  endfunction

  // next state
  // The one-hot select is also the electrode counter. Its bits change only on the edge that
  // starts a decision conversion or ends the last one, so the mux switches in the discharge.
  always_comb begin
    phase_d = phase_q;
    cnt_d   = cnt_q;
    bit_d   = bit_q;
    code_d  = code_q;
    skip_d  = skip_q;
    scan_d  = scan_q;
    esel_d  = esel_q;
    bead_d  = bead_q;
    valid_d = valid_q;
    case (phase_q)
      WAKE:
        if (sync_q[1]) begin
          // a stored code is loaded on the first edge of the wake count and held to the next
          // wake, so that the charge source's bias settles through the wake, not in the first
          // charge. cal_skip is read on the same edge.
          if (cnt_q == '0) begin
            skip_d = cal_skip;
            if (cal_skip) code_d = trim_in;
          end
          if (cnt_q == 5'(WAKE_CYCLES - 1)) begin
            cnt_d  = '0;
            scan_d = scan;  // read once a wake, and held to its end
            if (skip_q) begin
              phase_d = DEC;
              esel_d  = 8'b0000_0001;
            end else begin
              phase_d = CAL;
              bit_d   = '0;
              code_d  = bit_mask(3'd0);
            end
          end else begin
            cnt_d = cnt_q + 5'd1;
          end
        end
      CAL:
        if (cnt_q == 5'(CONV_CYCLES - 1)) begin
          cnt_d = '0;
          // a trial keeps its bit while vbuf < vth
          code_d = cmp ? (code_q & ~bit_mask(bit_q)) : code_q;
          if (bit_q == 3'(CAL_BITS - 1)) begin
            phase_d = DEC;
            esel_d  = 8'b0000_0001;
          end else begin
            bit_d  = bit_q + 3'd1;
            code_d = code_d | bit_mask(bit_q + 3'd1);
          end
        end else begin
          cnt_d = cnt_q + 5'd1;
        end
      DEC:
        if (cnt_q == 5'(CONV_CYCLES - 1)) begin
          cnt_d  = '0;
          bead_d = bead_q | (cmp ? esel_q : 8'b0);
          if (!scan_q || esel_q[7]) begin
            phase_d = DONE;
            esel_d  = '0;
            valid_d = 1'b1;
          end else begin
            esel_d = esel_q << 1;
          end
        end else begin
          cnt_d = cnt_q + 5'd1;
        end
      default: ;
    endcase
  end

  // registered controls, so that none glitches
  // dis is stored inverted so that the reset state is all zeros, where a two-state simulator starts
  // conversion cycles: 0-1 discharge, 2-11 charge, 12 hold, 13 strobe
  logic conv_d;
  assign conv_d = (phase_d == CAL) || (phase_d == DEC);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_q  <= WAKE;
      cnt_q    <= '0;
      bit_q    <= '0;
      code_q   <= '0;
      skip_q   <= 1'b0;
      scan_q   <= 1'b0;
      esel_q   <= '0;
      bead_q   <= '0;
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
      skip_q   <= skip_d;
      scan_q   <= scan_d;
      esel_q   <= esel_d;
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
  assign esel   = esel_q;
  assign bead   = bead_q;
  assign valid  = valid_q;
endmodule
