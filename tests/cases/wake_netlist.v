module baize_ctrl (clk, rst_n, q);
 input clk;
 input rst_n;
 output q;
 wire _000_;
 wire net1;

 sky130_fd_sc_hd__dfstp_1 \phase_q[0]$_DFF_PN1_  (.D(_000_),
    .SET_B(net1),
    .CLK(clk),
    .Q(q));
 sky130_fd_sc_hd__dfrtp_1 _301_ (.D(q),
    .RESET_B(net1),
    .CLK(clk),
    .Q(_000_));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(rst_n),
    .X(net1));
endmodule
