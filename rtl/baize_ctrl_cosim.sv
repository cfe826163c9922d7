module baize_ctrl_cosim (
    // one vector each way, msb first, because the d_cosim build reorders separate ports
    input  logic [9:0]  din,   // {scan, trim_in, cal_skip, cmp, rst_n, clk}
    output logic [27:0] dout   // {chg, dis, sel, trim, half, smp, strobe, esel, bead, valid}
);
  logic chg, dis, sel, half, smp, strobe, valid;
  logic [4:0] trim;
  logic [7:0] esel, bead;

  baize_ctrl u_ctrl (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .cmp     (din[2]),
      .cal_skip(din[3]),
      .trim_in (din[8:4]),
      .scan    (din[9]),
      .chg, .dis, .sel, .trim, .half, .smp, .strobe, .esel, .bead, .valid
  );

  assign dout = {chg, dis, sel, trim, half, smp, strobe, esel, bead, valid};
endmodule
