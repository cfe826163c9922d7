// baize_ctrl_cosim: baize_ctrl with one input vector and one output vector, for ngspice's
// d_cosim through Verilator (which reorders separate ports). d_cosim lists a vector MSB first,
// so spice/baize_logic_cosim.spice connects
//   din  [8:0]  = {trim_in[4:0], cal_skip, cmp, rst_n, clk}
//   dout [12:0] = {chg, dis, sel, trim[4:0], half, smp, strobe, bead, valid}
module baize_ctrl_cosim (
    input  logic [8:0]  din,
    output logic [12:0] dout
);
  logic chg, dis, sel, half, smp, strobe, bead, valid;
  logic [4:0] trim;

  baize_ctrl u_ctrl (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .cmp     (din[2]),
      .cal_skip(din[3]),
      .trim_in (din[8:4]),
      .chg, .dis, .sel, .trim, .half, .smp, .strobe, .bead, .valid
  );

  assign dout = {chg, dis, sel, trim, half, smp, strobe, bead, valid};
endmodule
