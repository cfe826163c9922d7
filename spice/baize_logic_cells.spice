* written by mk/logic_cells.py from the synthesised baize_ctrl, do not edit
* cells used: sky130_fd_sc_hd__a211oi_1 sky130_fd_sc_hd__a21o_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__a311o_1 sky130_fd_sc_hd__a31o_1 sky130_fd_sc_hd__a31oi_1 sky130_fd_sc_hd__a32oi_1 sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__and4_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2b_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand3b_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nand4b_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor2b_1 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nor3b_1 sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__o2111ai_1 sky130_fd_sc_hd__o211a_1 sky130_fd_sc_hd__o211ai_1 sky130_fd_sc_hd__o21a_1 sky130_fd_sc_hd__o21ai_0 sky130_fd_sc_hd__o21bai_1 sky130_fd_sc_hd__o22a_1 sky130_fd_sc_hd__o311ai_0 sky130_fd_sc_hd__o41ai_1 sky130_fd_sc_hd__or2_0 sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or3b_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xor2_1
.subckt baize_logic vdd_d vss clk rst_n cmp cal_skip ti0 ti1 ti2 ti3 ti4 scan chg dis sel t0 t1 t2 t3 t4 half smp strobe es0 es1 es2 es3 es4 es5 es6 es7 bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid
xi_clk clk vss vss vdd_d vdd_d clk_buf sky130_fd_sc_hd__clkbuf_4
xi_rst_n rst_n vss vss vdd_d vdd_d rst_n_buf sky130_fd_sc_hd__buf_4
x1 n39 vss vss vdd_d vdd_d n13 sky130_fd_sc_hd__clkinv_1
x2 n22 vss vss vdd_d vdd_d n40 sky130_fd_sc_hd__clkinv_1
x3 n41 vss vss vdd_d vdd_d n42 sky130_fd_sc_hd__clkinv_1
x4 n43 vss vss vdd_d vdd_d n44 sky130_fd_sc_hd__clkinv_1
x5 ti4 vss vss vdd_d vdd_d n45 sky130_fd_sc_hd__clkinv_1
x6 n46 n47 n48 vss vss vdd_d vdd_d n49 sky130_fd_sc_hd__nand3_1
x7 n48 n41 vss vss vdd_d vdd_d n50 sky130_fd_sc_hd__nand2_1
x8 n51 n41 n48 n47 vss vss vdd_d vdd_d n52 sky130_fd_sc_hd__nand4b_1
x9 n53 n54 vss vss vdd_d vdd_d n55 sky130_fd_sc_hd__nand2_1
x10 n53 n54 vss vss vdd_d vdd_d n56 sky130_fd_sc_hd__nor2_1
x11 n53 n54 vss vss vdd_d vdd_d n57 sky130_fd_sc_hd__or2_0
x12 n54 n53 vss vss vdd_d vdd_d n58 sky130_fd_sc_hd__nand2b_1
x13 n53 n54 vss vss vdd_d vdd_d n59 sky130_fd_sc_hd__nor2b_1
x14 n53 n54 vss vss vdd_d vdd_d n60 sky130_fd_sc_hd__nand2b_1
x15 n53 n54 vss vss vdd_d vdd_d n61 sky130_fd_sc_hd__xor2_1
x16 n46 n52 n61 vss vss vdd_d vdd_d n62 sky130_fd_sc_hd__o21ai_0
x17 n63 n62 vss vss vdd_d vdd_d n64 sky130_fd_sc_hd__nand2b_1
x18 n63 n61 n46 n47 n48 vss vss vdd_d vdd_d n65 sky130_fd_sc_hd__o2111ai_1
x19 n53 n54 n63 n47 n46 vss vss vdd_d vdd_d n66 sky130_fd_sc_hd__o311ai_0
x20 n50 n66 vss vss vdd_d vdd_d n67 sky130_fd_sc_hd__nor2_1
x21 n57 n62 vss vss vdd_d vdd_d n68 sky130_fd_sc_hd__nand2_1
x22 n41 n51 n63 vss vss vdd_d vdd_d n69 sky130_fd_sc_hd__nand3b_1
x23 n49 n69 vss vss vdd_d vdd_d n70 sky130_fd_sc_hd__nor2_1
x24 n49 n69 n56 vss vss vdd_d vdd_d n71 sky130_fd_sc_hd__o21ai_0
x25 n42 n65 n71 n62 n67 vss vss vdd_d vdd_d n72 sky130_fd_sc_hd__a221oi_1
x26 n53 n54 n41 n72 vss vss vdd_d vdd_d n73 sky130_fd_sc_hd__a31oi_1
x27 n73 vss vss vdd_d vdd_d n74 sky130_fd_sc_hd__clkinv_1
x28 n63 n61 n46 n47 vss vss vdd_d vdd_d n75 sky130_fd_sc_hd__o211ai_1
x29 n48 n75 vss vss vdd_d vdd_d n76 sky130_fd_sc_hd__nand2b_1
x30 n63 n57 n55 vss vss vdd_d vdd_d n77 sky130_fd_sc_hd__o21ai_0
x31 n49 n68 n76 n77 n48 vss vss vdd_d vdd_d n78 sky130_fd_sc_hd__a32oi_1
x32 n78 vss vss vdd_d vdd_d n79 sky130_fd_sc_hd__clkinv_1
x33 n47 n64 n46 vss vss vdd_d vdd_d n80 sky130_fd_sc_hd__a21oi_1
x34 n53 n54 n46 vss vss vdd_d vdd_d n81 sky130_fd_sc_hd__nand3_1
x35 n66 n68 vss vss vdd_d vdd_d n82 sky130_fd_sc_hd__nand2_1
x36 n80 n82 n81 vss vss vdd_d vdd_d n83 sky130_fd_sc_hd__o21ai_0
x37 n55 n67 n51 vss vss vdd_d vdd_d n84 sky130_fd_sc_hd__a21o_1
x38 n49 n57 n69 vss vss vdd_d vdd_d n85 sky130_fd_sc_hd__nor3_1
x39 n56 n70 vss vss vdd_d vdd_d n86 sky130_fd_sc_hd__nand2_1
x40 n51 n55 n67 vss vss vdd_d vdd_d n87 sky130_fd_sc_hd__nand3_1
x41 n84 n86 n87 vss vss vdd_d vdd_d n88 sky130_fd_sc_hd__nand3_1
x42 n88 vss vss vdd_d vdd_d n89 sky130_fd_sc_hd__clkinv_1
x43 n47 n77 vss vss vdd_d vdd_d n90 sky130_fd_sc_hd__xnor2_1
x44 n29 n91 vss vss vdd_d vdd_d n92 sky130_fd_sc_hd__nor2b_1
x45 n93 n43 vss vss vdd_d vdd_d n94 sky130_fd_sc_hd__nor2_1
x46 n93 n43 n95 vss vss vdd_d vdd_d n96 sky130_fd_sc_hd__or3b_1
x47 n53 n96 n54 vss vss vdd_d vdd_d n97 sky130_fd_sc_hd__o21ai_0
x48 n53 n54 cal_skip vss vss vdd_d vdd_d n98 sky130_fd_sc_hd__or3_1
x49 n62 n71 n97 n98 vss vss vdd_d vdd_d n99 sky130_fd_sc_hd__nand4_1
x50 n58 n99 vss vss vdd_d vdd_d n100 sky130_fd_sc_hd__nor2_1
x51 n46 n52 n58 vss vss vdd_d vdd_d n101 sky130_fd_sc_hd__or3_1
x52 n49 n69 n98 vss vss vdd_d vdd_d n102 sky130_fd_sc_hd__or3_1
x53 n53 n46 n52 n96 n54 vss vss vdd_d vdd_d n103 sky130_fd_sc_hd__o41ai_1
x54 n92 n101 n102 n103 vss vss vdd_d vdd_d n104 sky130_fd_sc_hd__o211ai_1
x55 n46 n52 n60 vss vss vdd_d vdd_d n105 sky130_fd_sc_hd__nor3_1
x56 n60 n96 vss vss vdd_d vdd_d n106 sky130_fd_sc_hd__nor2_1
x57 n46 n52 n60 n96 vss vss vdd_d vdd_d n107 sky130_fd_sc_hd__nor4_1
x58 cal_skip n56 n70 n107 n53 vss vss vdd_d vdd_d n108 sky130_fd_sc_hd__a311o_1
x59 n104 n108 vss vss vdd_d vdd_d n109 sky130_fd_sc_hd__nor2b_1
x60 n73 n78 vss vss vdd_d vdd_d n110 sky130_fd_sc_hd__nor2_1
x61 n80 n82 n88 n81 vss vss vdd_d vdd_d n111 sky130_fd_sc_hd__o211a_1
x62 n104 n108 vss vss vdd_d vdd_d n112 sky130_fd_sc_hd__xor2_1
x63 n112 vss vss vdd_d vdd_d n113 sky130_fd_sc_hd__clkinv_1
x64 n90 n110 n111 n112 vss vss vdd_d vdd_d n114 sky130_fd_sc_hd__and4_1
x65 n73 n78 n88 n112 vss vss vdd_d vdd_d n115 sky130_fd_sc_hd__o211ai_1
x66 n115 vss vss vdd_d vdd_d n116 sky130_fd_sc_hd__clkinv_1
x67 n73 n78 n111 n113 vss vss vdd_d vdd_d n117 sky130_fd_sc_hd__a31oi_1
x68 n73 n78 n111 n115 vss vss vdd_d vdd_d n118 sky130_fd_sc_hd__a31oi_1
x69 n85 n105 vss vss vdd_d vdd_d n119 sky130_fd_sc_hd__nor2_1
x70 cal_skip n56 n106 n119 vss vss vdd_d vdd_d n120 sky130_fd_sc_hd__a211oi_1
x71 n93 n60 n120 vss vss vdd_d vdd_d n121 sky130_fd_sc_hd__o21ai_0
x72 n93 n43 vss vss vdd_d vdd_d n122 sky130_fd_sc_hd__nand2_1
x73 n94 n120 n122 n59 vss vss vdd_d vdd_d n123 sky130_fd_sc_hd__nand4b_1
x74 n44 n120 n123 vss vss vdd_d vdd_d n124 sky130_fd_sc_hd__o21ai_0
x75 n58 n92 vss vss vdd_d vdd_d n125 sky130_fd_sc_hd__nor2b_1
x76 n27 n125 vss vss vdd_d vdd_d n126 sky130_fd_sc_hd__nand2_1
x77 n28 n99 vss vss vdd_d vdd_d n127 sky130_fd_sc_hd__nand2_1
x78 n99 n126 n127 vss vss vdd_d vdd_d n128 sky130_fd_sc_hd__o21ai_0
x79 n26 n125 vss vss vdd_d vdd_d n129 sky130_fd_sc_hd__nand2_1
x80 n27 n99 vss vss vdd_d vdd_d n130 sky130_fd_sc_hd__nand2_1
x81 n99 n129 n130 vss vss vdd_d vdd_d n131 sky130_fd_sc_hd__o21ai_0
x82 cmp n28 n100 n36 vss vss vdd_d vdd_d n132 sky130_fd_sc_hd__a31o_1
x83 n27 cmp n100 n35 vss vss vdd_d vdd_d n133 sky130_fd_sc_hd__a31o_1
x84 cmp n26 n100 n34 vss vss vdd_d vdd_d n134 sky130_fd_sc_hd__a31o_1
x85 cmp n25 n100 n33 vss vss vdd_d vdd_d n135 sky130_fd_sc_hd__a31o_1
x86 cmp n24 n100 n32 vss vss vdd_d vdd_d n136 sky130_fd_sc_hd__a31o_1
x87 n23 cmp n100 n31 vss vss vdd_d vdd_d n137 sky130_fd_sc_hd__a31o_1
x88 n22 cmp n100 n30 vss vss vdd_d vdd_d n138 sky130_fd_sc_hd__a31o_1
x89 n25 n125 vss vss vdd_d vdd_d n139 sky130_fd_sc_hd__nand2_1
x90 n26 n99 vss vss vdd_d vdd_d n140 sky130_fd_sc_hd__nand2_1
x91 n99 n139 n140 vss vss vdd_d vdd_d n141 sky130_fd_sc_hd__o21ai_0
x92 n24 n125 vss vss vdd_d vdd_d n142 sky130_fd_sc_hd__nand2_1
x93 n25 n99 vss vss vdd_d vdd_d n143 sky130_fd_sc_hd__nand2_1
x94 n99 n142 n143 vss vss vdd_d vdd_d n144 sky130_fd_sc_hd__o21ai_0
x95 n23 n125 vss vss vdd_d vdd_d n145 sky130_fd_sc_hd__nand2_1
x96 n24 n99 vss vss vdd_d vdd_d n146 sky130_fd_sc_hd__nand2_1
x97 n99 n145 n146 vss vss vdd_d vdd_d n147 sky130_fd_sc_hd__o21ai_0
x98 n22 n125 vss vss vdd_d vdd_d n148 sky130_fd_sc_hd__nand2_1
x99 n23 n99 vss vss vdd_d vdd_d n149 sky130_fd_sc_hd__nand2_1
x100 n99 n148 n149 vss vss vdd_d vdd_d n150 sky130_fd_sc_hd__o21ai_0
x101 n40 n99 n100 vss vss vdd_d vdd_d n151 sky130_fd_sc_hd__a21oi_1
x102 n93 n120 n121 vss vss vdd_d vdd_d n152 sky130_fd_sc_hd__o21a_1
x103 cal_skip n60 vss vss vdd_d vdd_d n153 sky130_fd_sc_hd__and2_0
x104 n95 n60 vss vss vdd_d vdd_d n154 sky130_fd_sc_hd__nor2_1
x105 ti3 n153 n154 n94 vss vss vdd_d vdd_d n155 sky130_fd_sc_hd__a22oi_1
x106 n43 n95 n93 vss vss vdd_d vdd_d n156 sky130_fd_sc_hd__nor3b_1
x107 cmp n156 n60 vss vss vdd_d vdd_d n157 sky130_fd_sc_hd__a21oi_1
x108 n119 n157 n18 vss vss vdd_d vdd_d n158 sky130_fd_sc_hd__o21ai_0
x109 n119 n155 n158 vss vss vdd_d vdd_d n159 sky130_fd_sc_hd__o21ai_0
x110 ti2 n153 n156 n59 vss vss vdd_d vdd_d n160 sky130_fd_sc_hd__a22oi_1
x111 n93 n95 n43 vss vss vdd_d vdd_d n161 sky130_fd_sc_hd__nor3b_1
x112 cmp n161 n60 vss vss vdd_d vdd_d n162 sky130_fd_sc_hd__a21oi_1
x113 n119 n162 n17 vss vss vdd_d vdd_d n163 sky130_fd_sc_hd__o21ai_0
x114 n119 n160 n163 vss vss vdd_d vdd_d n164 sky130_fd_sc_hd__o21ai_0
x115 ti1 n153 n161 n59 vss vss vdd_d vdd_d n165 sky130_fd_sc_hd__a22oi_1
x116 n95 n122 vss vss vdd_d vdd_d n166 sky130_fd_sc_hd__nor2_1
x117 cmp n166 n60 vss vss vdd_d vdd_d n167 sky130_fd_sc_hd__a21oi_1
x118 n119 n167 n16 vss vss vdd_d vdd_d n168 sky130_fd_sc_hd__o21ai_0
x119 n119 n165 n168 vss vss vdd_d vdd_d n169 sky130_fd_sc_hd__o21ai_0
x120 n92 n101 n38 vss vss vdd_d vdd_d n170 sky130_fd_sc_hd__o21bai_1
x121 n29 cmp n100 n37 vss vss vdd_d vdd_d n171 sky130_fd_sc_hd__a31o_1
x122 n28 n125 vss vss vdd_d vdd_d n172 sky130_fd_sc_hd__nand2_1
x123 n29 n99 vss vss vdd_d vdd_d n173 sky130_fd_sc_hd__nand2_1
x124 n99 n172 n173 vss vss vdd_d vdd_d n174 sky130_fd_sc_hd__o21ai_0
x125 scan n85 vss vss vdd_d vdd_d n175 sky130_fd_sc_hd__nand2_1
x126 n91 n86 vss vss vdd_d vdd_d n176 sky130_fd_sc_hd__nand2_1
x127 n175 n176 vss vss vdd_d vdd_d n177 sky130_fd_sc_hd__nand2_1
x128 n59 n122 n154 vss vss vdd_d vdd_d n178 sky130_fd_sc_hd__a21oi_1
x129 n119 n178 vss vss vdd_d vdd_d n179 sky130_fd_sc_hd__nor2b_1
x130 cmp n94 n154 n153 n45 vss vss vdd_d vdd_d n180 sky130_fd_sc_hd__a32oi_1
x131 n19 n179 n180 n119 vss vss vdd_d vdd_d n181 sky130_fd_sc_hd__o22a_1
x132 n93 n43 n120 n95 vss vss vdd_d vdd_d n182 sky130_fd_sc_hd__a31oi_1
x133 n120 n178 n182 vss vss vdd_d vdd_d n183 sky130_fd_sc_hd__a21oi_1
x134 ti0 n153 n166 n59 vss vss vdd_d vdd_d n184 sky130_fd_sc_hd__a22oi_1
x135 n95 cmp n94 n60 vss vss vdd_d vdd_d n185 sky130_fd_sc_hd__a31oi_1
x136 n119 n185 n15 vss vss vdd_d vdd_d n186 sky130_fd_sc_hd__o21ai_0
x137 n119 n184 n186 vss vss vdd_d vdd_d n187 sky130_fd_sc_hd__o21ai_0
x138 clk_buf n170 rst_n_buf vss vss vdd_d vdd_d n38 sky130_fd_sc_hd__dfrtp_1
x139 clk_buf n138 rst_n_buf vss vss vdd_d vdd_d n30 sky130_fd_sc_hd__dfrtp_1
x140 clk_buf n137 rst_n_buf vss vss vdd_d vdd_d n31 sky130_fd_sc_hd__dfrtp_1
x141 clk_buf n136 rst_n_buf vss vss vdd_d vdd_d n32 sky130_fd_sc_hd__dfrtp_1
x142 clk_buf n135 rst_n_buf vss vss vdd_d vdd_d n33 sky130_fd_sc_hd__dfrtp_1
x143 clk_buf n134 rst_n_buf vss vss vdd_d vdd_d n34 sky130_fd_sc_hd__dfrtp_1
x144 clk_buf n133 rst_n_buf vss vss vdd_d vdd_d n35 sky130_fd_sc_hd__dfrtp_1
x145 clk_buf n132 rst_n_buf vss vss vdd_d vdd_d n36 sky130_fd_sc_hd__dfrtp_1
x146 clk_buf n171 rst_n_buf vss vss vdd_d vdd_d n37 sky130_fd_sc_hd__dfrtp_1
x147 clk_buf n151 rst_n_buf vss vss vdd_d vdd_d n22 sky130_fd_sc_hd__dfrtp_1
x148 clk_buf n150 rst_n_buf vss vss vdd_d vdd_d n23 sky130_fd_sc_hd__dfrtp_1
x149 clk_buf n147 rst_n_buf vss vss vdd_d vdd_d n24 sky130_fd_sc_hd__dfrtp_1
x150 clk_buf n144 rst_n_buf vss vss vdd_d vdd_d n25 sky130_fd_sc_hd__dfrtp_1
x151 clk_buf n141 rst_n_buf vss vss vdd_d vdd_d n26 sky130_fd_sc_hd__dfrtp_1
x152 clk_buf n131 rst_n_buf vss vss vdd_d vdd_d n27 sky130_fd_sc_hd__dfrtp_1
x153 clk_buf n128 rst_n_buf vss vss vdd_d vdd_d n28 sky130_fd_sc_hd__dfrtp_1
x154 clk_buf n174 rst_n_buf vss vss vdd_d vdd_d n29 sky130_fd_sc_hd__dfrtp_1
x155 clk_buf n177 rst_n_buf vss vss vdd_d vdd_d n91 sky130_fd_sc_hd__dfrtp_1
x156 clk_buf n187 rst_n_buf vss vss vdd_d vdd_d n15 sky130_fd_sc_hd__dfrtp_1
x157 clk_buf n169 rst_n_buf vss vss vdd_d vdd_d n16 sky130_fd_sc_hd__dfrtp_1
x158 clk_buf n164 rst_n_buf vss vss vdd_d vdd_d n17 sky130_fd_sc_hd__dfrtp_1
x159 clk_buf n159 rst_n_buf vss vss vdd_d vdd_d n18 sky130_fd_sc_hd__dfrtp_1
x160 clk_buf n181 rst_n_buf vss vss vdd_d vdd_d n19 sky130_fd_sc_hd__dfrtp_1
x161 clk_buf n152 rst_n_buf vss vss vdd_d vdd_d n93 sky130_fd_sc_hd__dfrtp_1
x162 clk_buf n124 rst_n_buf vss vss vdd_d vdd_d n43 sky130_fd_sc_hd__dfrtp_1
x163 clk_buf n183 rst_n_buf vss vss vdd_d vdd_d n95 sky130_fd_sc_hd__dfrtp_1
x164 clk_buf n188 rst_n_buf vss vss vdd_d vdd_d n189 sky130_fd_sc_hd__dfrtp_1
x165 clk_buf n189 rst_n_buf vss vss vdd_d vdd_d n63 sky130_fd_sc_hd__dfrtp_1
x166 clk_buf n104 rst_n_buf vss vss vdd_d vdd_d n54 sky130_fd_sc_hd__dfrtp_1
x167 clk_buf n108 rst_n_buf vss vss vdd_d vdd_d n53 sky130_fd_sc_hd__dfrtp_1
x168 clk_buf n90 rst_n_buf vss vss vdd_d vdd_d n47 sky130_fd_sc_hd__dfrtp_1
x169 clk_buf n83 rst_n_buf vss vss vdd_d vdd_d n46 sky130_fd_sc_hd__dfrtp_1
x170 clk_buf n79 rst_n_buf vss vss vdd_d vdd_d n48 sky130_fd_sc_hd__dfrtp_1
x171 clk_buf n74 rst_n_buf vss vss vdd_d vdd_d n41 sky130_fd_sc_hd__dfrtp_1
x172 clk_buf n89 rst_n_buf vss vss vdd_d vdd_d n51 sky130_fd_sc_hd__dfrtp_1
x173 clk_buf n118 rst_n_buf vss vss vdd_d vdd_d n12 sky130_fd_sc_hd__dfrtp_1
x174 clk_buf n117 rst_n_buf vss vss vdd_d vdd_d n39 sky130_fd_sc_hd__dfrtp_1
x175 clk_buf n109 rst_n_buf vss vss vdd_d vdd_d n14 sky130_fd_sc_hd__dfrtp_1
x176 clk_buf n116 rst_n_buf vss vss vdd_d vdd_d n20 sky130_fd_sc_hd__dfrtp_1
x177 clk_buf n114 rst_n_buf vss vss vdd_d vdd_d n21 sky130_fd_sc_hd__dfrtp_1
x178 vss vss vdd_d vdd_d n188 nc178_LO sky130_fd_sc_hd__conb_1
xo_chg n12 vss vss vdd_d vdd_d chg sky130_fd_sc_hd__buf_2
xo_dis n13 vss vss vdd_d vdd_d dis sky130_fd_sc_hd__buf_2
xo_sel n14 vss vss vdd_d vdd_d sel sky130_fd_sc_hd__buf_2
xo_t0 n15 vss vss vdd_d vdd_d t0 sky130_fd_sc_hd__buf_2
xo_t1 n16 vss vss vdd_d vdd_d t1 sky130_fd_sc_hd__buf_2
xo_t2 n17 vss vss vdd_d vdd_d t2 sky130_fd_sc_hd__buf_2
xo_t3 n18 vss vss vdd_d vdd_d t3 sky130_fd_sc_hd__buf_2
xo_t4 n19 vss vss vdd_d vdd_d t4 sky130_fd_sc_hd__buf_2
xo_half n14 vss vss vdd_d vdd_d half sky130_fd_sc_hd__buf_2
xo_smp n20 vss vss vdd_d vdd_d smp sky130_fd_sc_hd__buf_2
xo_strobe n21 vss vss vdd_d vdd_d strobe sky130_fd_sc_hd__buf_2
xo_es0 n22 vss vss vdd_d vdd_d es0 sky130_fd_sc_hd__buf_2
xo_es1 n23 vss vss vdd_d vdd_d es1 sky130_fd_sc_hd__buf_2
xo_es2 n24 vss vss vdd_d vdd_d es2 sky130_fd_sc_hd__buf_2
xo_es3 n25 vss vss vdd_d vdd_d es3 sky130_fd_sc_hd__buf_2
xo_es4 n26 vss vss vdd_d vdd_d es4 sky130_fd_sc_hd__buf_2
xo_es5 n27 vss vss vdd_d vdd_d es5 sky130_fd_sc_hd__buf_2
xo_es6 n28 vss vss vdd_d vdd_d es6 sky130_fd_sc_hd__buf_2
xo_es7 n29 vss vss vdd_d vdd_d es7 sky130_fd_sc_hd__buf_2
xo_bead0 n30 vss vss vdd_d vdd_d bead0 sky130_fd_sc_hd__buf_2
xo_bead1 n31 vss vss vdd_d vdd_d bead1 sky130_fd_sc_hd__buf_2
xo_bead2 n32 vss vss vdd_d vdd_d bead2 sky130_fd_sc_hd__buf_2
xo_bead3 n33 vss vss vdd_d vdd_d bead3 sky130_fd_sc_hd__buf_2
xo_bead4 n34 vss vss vdd_d vdd_d bead4 sky130_fd_sc_hd__buf_2
xo_bead5 n35 vss vss vdd_d vdd_d bead5 sky130_fd_sc_hd__buf_2
xo_bead6 n36 vss vss vdd_d vdd_d bead6 sky130_fd_sc_hd__buf_2
xo_bead7 n37 vss vss vdd_d vdd_d bead7 sky130_fd_sc_hd__buf_2
xo_valid n38 vss vss vdd_d vdd_d valid sky130_fd_sc_hd__buf_2
.ends baize_logic
