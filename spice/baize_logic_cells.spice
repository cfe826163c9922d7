* written by mk/logic_cells.py from the synthesised baize_ctrl, do not edit
* cells used: sky130_fd_sc_hd__a2111o_1 sky130_fd_sc_hd__a21o_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__a31oi_1 sky130_fd_sc_hd__a41oi_1 sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__and3_1 sky130_fd_sc_hd__and4b_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2b_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nand4b_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor2b_1 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nor3b_1 sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__o211ai_1 sky130_fd_sc_hd__o21ai_0 sky130_fd_sc_hd__o22a_1 sky130_fd_sc_hd__o22ai_1 sky130_fd_sc_hd__o311ai_0 sky130_fd_sc_hd__o31ai_1 sky130_fd_sc_hd__or2_0 sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or3b_1 sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xor2_1
.subckt baize_logic vdd_d vss clk rst_n cmp cal_skip ti0 ti1 ti2 ti3 ti4 chg dis sel t0 t1 t2 t3 t4 half smp strobe bead valid
xi_clk clk vss vss vdd_d vdd_d clk_buf sky130_fd_sc_hd__clkbuf_4
xi_rst_n rst_n vss vss vdd_d vdd_d rst_n_buf sky130_fd_sc_hd__buf_4
x1 n23 vss vss vdd_d vdd_d n12 sky130_fd_sc_hd__clkinv_1
x2 n24 vss vss vdd_d vdd_d n25 sky130_fd_sc_hd__clkinv_1
x3 n26 vss vss vdd_d vdd_d n27 sky130_fd_sc_hd__clkinv_1
x4 n28 vss vss vdd_d vdd_d n29 sky130_fd_sc_hd__clkinv_1
x5 n30 vss vss vdd_d vdd_d n31 sky130_fd_sc_hd__clkinv_1
x6 ti4 vss vss vdd_d vdd_d n32 sky130_fd_sc_hd__clkinv_1
x7 n26 n33 vss vss vdd_d vdd_d n34 sky130_fd_sc_hd__nand2_1
x8 n35 n36 vss vss vdd_d vdd_d n37 sky130_fd_sc_hd__nor2b_1
x9 n35 n36 vss vss vdd_d vdd_d n38 sky130_fd_sc_hd__nand2b_1
x10 n36 n35 vss vss vdd_d vdd_d n39 sky130_fd_sc_hd__xnor2_1
x11 n36 n35 vss vss vdd_d vdd_d n40 sky130_fd_sc_hd__xor2_1
x12 n41 n28 vss vss vdd_d vdd_d n42 sky130_fd_sc_hd__nand2_1
x13 n26 n30 n33 vss vss vdd_d vdd_d n43 sky130_fd_sc_hd__nor3b_1
x14 n26 n30 n33 vss vss vdd_d vdd_d n44 sky130_fd_sc_hd__or3b_1
x15 n41 n28 n43 vss vss vdd_d vdd_d n45 sky130_fd_sc_hd__nand3_1
x16 n41 n28 n43 n39 vss vss vdd_d vdd_d n46 sky130_fd_sc_hd__a31oi_1
x17 n42 n44 n40 vss vss vdd_d vdd_d n47 sky130_fd_sc_hd__o21ai_0
x18 n48 n40 n26 n33 vss vss vdd_d vdd_d n49 sky130_fd_sc_hd__o211ai_1
x19 n36 n35 vss vss vdd_d vdd_d n50 sky130_fd_sc_hd__nor2_1
x20 n36 n35 vss vss vdd_d vdd_d n51 sky130_fd_sc_hd__or2_0
x21 n36 n35 n48 vss vss vdd_d vdd_d n52 sky130_fd_sc_hd__nor3_1
x22 n36 n35 n52 vss vss vdd_d vdd_d n53 sky130_fd_sc_hd__a21o_1
x23 n28 n53 vss vss vdd_d vdd_d n54 sky130_fd_sc_hd__and2_0
x24 n26 n33 n28 vss vss vdd_d vdd_d n55 sky130_fd_sc_hd__nand3_1
x25 n55 vss vss vdd_d vdd_d n56 sky130_fd_sc_hd__clkinv_1
x26 n29 n49 n51 n47 n56 vss vss vdd_d vdd_d n57 sky130_fd_sc_hd__a221oi_1
x27 n54 n57 vss vss vdd_d vdd_d n58 sky130_fd_sc_hd__or2_0
x28 n48 n46 n33 vss vss vdd_d vdd_d n59 sky130_fd_sc_hd__o21ai_0
x29 n46 n50 n34 vss vss vdd_d vdd_d n60 sky130_fd_sc_hd__o21ai_0
x30 n26 n52 n53 vss vss vdd_d vdd_d n61 sky130_fd_sc_hd__o21ai_0
x31 n27 n59 n60 n61 vss vss vdd_d vdd_d n62 sky130_fd_sc_hd__a22oi_1
x32 n41 n28 n26 n33 vss vss vdd_d vdd_d n63 sky130_fd_sc_hd__and4b_1
x33 n41 n28 n26 n33 vss vss vdd_d vdd_d n64 sky130_fd_sc_hd__nand4b_1
x34 n30 n63 n51 vss vss vdd_d vdd_d n65 sky130_fd_sc_hd__a21oi_1
x35 n31 n64 n50 n48 vss vss vdd_d vdd_d n66 sky130_fd_sc_hd__o211ai_1
x36 n30 n34 n42 vss vss vdd_d vdd_d n67 sky130_fd_sc_hd__or3_1
x37 n34 n42 n30 vss vss vdd_d vdd_d n68 sky130_fd_sc_hd__o21ai_0
x38 n39 n66 n67 n68 vss vss vdd_d vdd_d n69 sky130_fd_sc_hd__a22oi_1
x39 n30 n53 n69 vss vss vdd_d vdd_d n70 sky130_fd_sc_hd__a21oi_1
x40 n70 vss vss vdd_d vdd_d n71 sky130_fd_sc_hd__clkinv_1
x41 n41 n53 vss vss vdd_d vdd_d n72 sky130_fd_sc_hd__and2_0
x42 n41 n55 vss vss vdd_d vdd_d n73 sky130_fd_sc_hd__nand2_1
x43 n47 n66 n73 n64 vss vss vdd_d vdd_d n74 sky130_fd_sc_hd__a22oi_1
x44 n72 n74 vss vss vdd_d vdd_d n75 sky130_fd_sc_hd__or2_0
x45 n33 n53 vss vss vdd_d vdd_d n76 sky130_fd_sc_hd__xnor2_1
x46 n30 n48 n63 vss vss vdd_d vdd_d n77 sky130_fd_sc_hd__nand3_1
x47 n35 n41 n28 n43 vss vss vdd_d vdd_d n78 sky130_fd_sc_hd__nand4_1
x48 n79 n24 vss vss vdd_d vdd_d n80 sky130_fd_sc_hd__nor2_1
x49 n79 n24 n81 vss vss vdd_d vdd_d n82 sky130_fd_sc_hd__or3b_1
x50 n42 n44 n82 n36 vss vss vdd_d vdd_d n83 sky130_fd_sc_hd__o31ai_1
x51 cal_skip n51 n77 n78 n83 vss vss vdd_d vdd_d n84 sky130_fd_sc_hd__o311ai_0
x52 n36 n35 cal_skip vss vss vdd_d vdd_d n85 sky130_fd_sc_hd__nor3b_1
x53 n38 n82 vss vss vdd_d vdd_d n86 sky130_fd_sc_hd__nor2_1
x54 n30 n48 n63 n85 n35 vss vss vdd_d vdd_d n87 sky130_fd_sc_hd__a41oi_1
x55 n38 n45 n82 n87 vss vss vdd_d vdd_d n88 sky130_fd_sc_hd__o31ai_1
x56 n84 n88 vss vss vdd_d vdd_d n89 sky130_fd_sc_hd__nor2b_1
x57 n84 n88 vss vss vdd_d vdd_d n90 sky130_fd_sc_hd__xor2_1
x58 n76 n90 vss vss vdd_d vdd_d n91 sky130_fd_sc_hd__nand2_1
x59 n54 n57 n72 n74 vss vss vdd_d vdd_d n92 sky130_fd_sc_hd__o22ai_1
x60 n62 n71 n91 n92 vss vss vdd_d vdd_d n93 sky130_fd_sc_hd__nor4_1
x61 n70 n90 n92 vss vss vdd_d vdd_d n94 sky130_fd_sc_hd__and3_1
x62 n58 n75 n62 n70 vss vss vdd_d vdd_d n95 sky130_fd_sc_hd__or4b_1
x63 n90 n95 vss vss vdd_d vdd_d n96 sky130_fd_sc_hd__and2_0
x64 n94 n95 vss vss vdd_d vdd_d n97 sky130_fd_sc_hd__and2_0
x65 n36 n45 n52 n65 n35 vss vss vdd_d vdd_d n98 sky130_fd_sc_hd__a2111o_1
x66 cal_skip n38 vss vss vdd_d vdd_d n99 sky130_fd_sc_hd__and2_0
x67 n79 n81 n25 vss vss vdd_d vdd_d n100 sky130_fd_sc_hd__nor3_1
x68 ti1 n99 n100 n37 vss vss vdd_d vdd_d n101 sky130_fd_sc_hd__a22oi_1
x69 n79 n24 vss vss vdd_d vdd_d n102 sky130_fd_sc_hd__nand2_1
x70 n81 n102 vss vss vdd_d vdd_d n103 sky130_fd_sc_hd__nor2_1
x71 cmp n103 n38 vss vss vdd_d vdd_d n104 sky130_fd_sc_hd__a21oi_1
x72 n98 n104 n15 vss vss vdd_d vdd_d n105 sky130_fd_sc_hd__o21ai_0
x73 n98 n101 n105 vss vss vdd_d vdd_d n106 sky130_fd_sc_hd__o21ai_0
x74 n36 n78 vss vss vdd_d vdd_d n107 sky130_fd_sc_hd__or2_0
x75 n22 n107 vss vss vdd_d vdd_d n108 sky130_fd_sc_hd__nand2b_1
x76 cmp n21 n107 vss vss vdd_d vdd_d n109 sky130_fd_sc_hd__mux2_1
x77 n79 n81 n24 n38 vss vss vdd_d vdd_d n110 sky130_fd_sc_hd__a31oi_1
x78 n98 n110 vss vss vdd_d vdd_d n111 sky130_fd_sc_hd__nor2_1
x79 n79 n81 n24 n38 vss vss vdd_d vdd_d n112 sky130_fd_sc_hd__nor4_1
x80 n32 n99 n112 cmp vss vss vdd_d vdd_d n113 sky130_fd_sc_hd__a22oi_1
x81 n18 n111 n113 n98 vss vss vdd_d vdd_d n114 sky130_fd_sc_hd__o22a_1
x82 n86 n98 vss vss vdd_d vdd_d n115 sky130_fd_sc_hd__nor2_1
x83 n85 n86 n98 vss vss vdd_d vdd_d n116 sky130_fd_sc_hd__nor3_1
x84 n79 n24 n116 n81 vss vss vdd_d vdd_d n117 sky130_fd_sc_hd__a31oi_1
x85 n85 n86 n98 n110 vss vss vdd_d vdd_d n118 sky130_fd_sc_hd__nor4_1
x86 n117 n118 vss vss vdd_d vdd_d n119 sky130_fd_sc_hd__nor2_1
x87 ti0 n99 n103 n37 vss vss vdd_d vdd_d n120 sky130_fd_sc_hd__a22oi_1
x88 n81 cmp n80 n38 vss vss vdd_d vdd_d n121 sky130_fd_sc_hd__a31oi_1
x89 n98 n121 n14 vss vss vdd_d vdd_d n122 sky130_fd_sc_hd__o21ai_0
x90 n98 n120 n122 vss vss vdd_d vdd_d n123 sky130_fd_sc_hd__o21ai_0
x91 n38 n80 vss vss vdd_d vdd_d n124 sky130_fd_sc_hd__nor2_1
x92 n102 n116 n124 vss vss vdd_d vdd_d n125 sky130_fd_sc_hd__nand3_1
x93 n25 n116 n125 vss vss vdd_d vdd_d n126 sky130_fd_sc_hd__o21ai_0
x94 n37 n115 n79 vss vss vdd_d vdd_d n127 sky130_fd_sc_hd__a21oi_1
x95 n79 n116 n127 vss vss vdd_d vdd_d n128 sky130_fd_sc_hd__a21oi_1
x96 ti3 n99 n112 vss vss vdd_d vdd_d n129 sky130_fd_sc_hd__a21oi_1
x97 n81 n24 n79 vss vss vdd_d vdd_d n130 sky130_fd_sc_hd__nor3b_1
x98 cmp n130 n38 vss vss vdd_d vdd_d n131 sky130_fd_sc_hd__a21oi_1
x99 n98 n131 n17 vss vss vdd_d vdd_d n132 sky130_fd_sc_hd__o21ai_0
x100 n98 n129 n132 vss vss vdd_d vdd_d n133 sky130_fd_sc_hd__o21ai_0
x101 ti2 n99 n130 n37 vss vss vdd_d vdd_d n134 sky130_fd_sc_hd__a22oi_1
x102 cmp n100 n38 vss vss vdd_d vdd_d n135 sky130_fd_sc_hd__a21oi_1
x103 n98 n135 n16 vss vss vdd_d vdd_d n136 sky130_fd_sc_hd__o21ai_0
x104 n98 n134 n136 vss vss vdd_d vdd_d n137 sky130_fd_sc_hd__o21ai_0
x105 clk_buf n108 rst_n_buf vss vss vdd_d vdd_d n22 sky130_fd_sc_hd__dfrtp_1
x106 clk_buf n109 rst_n_buf vss vss vdd_d vdd_d n21 sky130_fd_sc_hd__dfrtp_1
x107 clk_buf n123 rst_n_buf vss vss vdd_d vdd_d n14 sky130_fd_sc_hd__dfrtp_1
x108 clk_buf n106 rst_n_buf vss vss vdd_d vdd_d n15 sky130_fd_sc_hd__dfrtp_1
x109 clk_buf n137 rst_n_buf vss vss vdd_d vdd_d n16 sky130_fd_sc_hd__dfrtp_1
x110 clk_buf n133 rst_n_buf vss vss vdd_d vdd_d n17 sky130_fd_sc_hd__dfrtp_1
x111 clk_buf n114 rst_n_buf vss vss vdd_d vdd_d n18 sky130_fd_sc_hd__dfrtp_1
x112 clk_buf n128 rst_n_buf vss vss vdd_d vdd_d n79 sky130_fd_sc_hd__dfrtp_1
x113 clk_buf n126 rst_n_buf vss vss vdd_d vdd_d n24 sky130_fd_sc_hd__dfrtp_1
x114 clk_buf n119 rst_n_buf vss vss vdd_d vdd_d n81 sky130_fd_sc_hd__dfrtp_1
x115 clk_buf n138 rst_n_buf vss vss vdd_d vdd_d n139 sky130_fd_sc_hd__dfrtp_1
x116 clk_buf n139 rst_n_buf vss vss vdd_d vdd_d n48 sky130_fd_sc_hd__dfrtp_1
x117 clk_buf n84 rst_n_buf vss vss vdd_d vdd_d n36 sky130_fd_sc_hd__dfrtp_1
x118 clk_buf n88 rst_n_buf vss vss vdd_d vdd_d n35 sky130_fd_sc_hd__dfrtp_1
x119 clk_buf n76 rst_n_buf vss vss vdd_d vdd_d n33 sky130_fd_sc_hd__dfrtp_1
x120 clk_buf n62 rst_n_buf vss vss vdd_d vdd_d n26 sky130_fd_sc_hd__dfrtp_1
x121 clk_buf n58 rst_n_buf vss vss vdd_d vdd_d n28 sky130_fd_sc_hd__dfrtp_1
x122 clk_buf n75 rst_n_buf vss vss vdd_d vdd_d n41 sky130_fd_sc_hd__dfrtp_1
x123 clk_buf n71 rst_n_buf vss vss vdd_d vdd_d n30 sky130_fd_sc_hd__dfrtp_1
x124 clk_buf n97 rst_n_buf vss vss vdd_d vdd_d n11 sky130_fd_sc_hd__dfrtp_1
x125 clk_buf n96 rst_n_buf vss vss vdd_d vdd_d n23 sky130_fd_sc_hd__dfrtp_1
x126 clk_buf n89 rst_n_buf vss vss vdd_d vdd_d n13 sky130_fd_sc_hd__dfrtp_1
x127 clk_buf n94 rst_n_buf vss vss vdd_d vdd_d n19 sky130_fd_sc_hd__dfrtp_1
x128 clk_buf n93 rst_n_buf vss vss vdd_d vdd_d n20 sky130_fd_sc_hd__dfrtp_1
x129 vss vss vdd_d vdd_d n138 nc129_LO sky130_fd_sc_hd__conb_1
xo_chg n11 vss vss vdd_d vdd_d chg sky130_fd_sc_hd__buf_2
xo_dis n12 vss vss vdd_d vdd_d dis sky130_fd_sc_hd__buf_2
xo_sel n13 vss vss vdd_d vdd_d sel sky130_fd_sc_hd__buf_2
xo_t0 n14 vss vss vdd_d vdd_d t0 sky130_fd_sc_hd__buf_2
xo_t1 n15 vss vss vdd_d vdd_d t1 sky130_fd_sc_hd__buf_2
xo_t2 n16 vss vss vdd_d vdd_d t2 sky130_fd_sc_hd__buf_2
xo_t3 n17 vss vss vdd_d vdd_d t3 sky130_fd_sc_hd__buf_2
xo_t4 n18 vss vss vdd_d vdd_d t4 sky130_fd_sc_hd__buf_2
xo_half n13 vss vss vdd_d vdd_d half sky130_fd_sc_hd__buf_2
xo_smp n19 vss vss vdd_d vdd_d smp sky130_fd_sc_hd__buf_2
xo_strobe n20 vss vss vdd_d vdd_d strobe sky130_fd_sc_hd__buf_2
xo_bead n21 vss vss vdd_d vdd_d bead sky130_fd_sc_hd__buf_2
xo_valid n22 vss vss vdd_d vdd_d valid sky130_fd_sc_hd__buf_2
.ends baize_logic
