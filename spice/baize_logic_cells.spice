* written by mk/logic_cells.py from the synthesised baize_ctrl, do not edit
* cells used: sky130_fd_sc_hd__a211o_1 sky130_fd_sc_hd__a21boi_0 sky130_fd_sc_hd__a21o_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__a22o_1 sky130_fd_sc_hd__a22oi_1 sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__a31oi_1 sky130_fd_sc_hd__a32oi_1 sky130_fd_sc_hd__a41o_1 sky130_fd_sc_hd__a41oi_1 sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__and3_1 sky130_fd_sc_hd__and4b_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2b_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nand4b_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor2b_1 sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nor3b_1 sky130_fd_sc_hd__nor4bb_1 sky130_fd_sc_hd__o2111ai_1 sky130_fd_sc_hd__o21a_1 sky130_fd_sc_hd__o21ai_0 sky130_fd_sc_hd__o2bb2ai_1 sky130_fd_sc_hd__o31ai_1 sky130_fd_sc_hd__or2_0 sky130_fd_sc_hd__or3b_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xor2_1
.subckt baize_logic vdd_d vss clk rst_n cmp cal_skip ti0 ti1 ti2 ti3 ti4 scan chg dis sel t0 t1 t2 t3 t4 half smp strobe es0 es1 es2 es3 es4 es5 es6 es7 bead0 bead1 bead2 bead3 bead4 bead5 bead6 bead7 valid
xi_clk clk vss vss vdd_d vdd_d clk_buf sky130_fd_sc_hd__clkbuf_4
xi_rst_n rst_n vss vss vdd_d vdd_d rst_n_buf sky130_fd_sc_hd__buf_4
x1 cmp vss vss vdd_d vdd_d n39 sky130_fd_sc_hd__clkinv_1
x2 n40 vss vss vdd_d vdd_d n13 sky130_fd_sc_hd__clkinv_1
x3 n41 n42 vss vss vdd_d vdd_d n43 sky130_fd_sc_hd__nand2_1
x4 n44 n45 vss vss vdd_d vdd_d n46 sky130_fd_sc_hd__nor2_1
x5 n44 n45 n47 vss vss vdd_d vdd_d n48 sky130_fd_sc_hd__nor3_1
x6 n44 n45 n48 vss vss vdd_d vdd_d n49 sky130_fd_sc_hd__a21o_1
x7 n50 n49 vss vss vdd_d vdd_d n51 sky130_fd_sc_hd__nand2_1
x8 n44 n45 n47 vss vss vdd_d vdd_d n52 sky130_fd_sc_hd__nor3b_1
x9 n50 n53 vss vss vdd_d vdd_d n54 sky130_fd_sc_hd__and2_0
x10 n55 n42 n41 vss vss vdd_d vdd_d n56 sky130_fd_sc_hd__nor3b_1
x11 n54 n56 vss vss vdd_d vdd_d n57 sky130_fd_sc_hd__and2_0
x12 n54 n56 vss vss vdd_d vdd_d n58 sky130_fd_sc_hd__nand2_1
x13 n44 n45 vss vss vdd_d vdd_d n59 sky130_fd_sc_hd__nor2b_1
x14 n44 n45 vss vss vdd_d vdd_d n60 sky130_fd_sc_hd__nand2b_1
x15 n45 n44 vss vss vdd_d vdd_d n61 sky130_fd_sc_hd__nor2b_1
x16 n59 n61 vss vss vdd_d vdd_d n62 sky130_fd_sc_hd__or2_0
x17 n58 n62 n52 vss vss vdd_d vdd_d n63 sky130_fd_sc_hd__a21oi_1
x18 n50 n41 n42 vss vss vdd_d vdd_d n64 sky130_fd_sc_hd__nand3_1
x19 n50 n43 vss vss vdd_d vdd_d n65 sky130_fd_sc_hd__xor2_1
x20 n63 n65 n51 vss vss vdd_d vdd_d n66 sky130_fd_sc_hd__o21ai_0
x21 n44 n45 n42 vss vss vdd_d vdd_d n67 sky130_fd_sc_hd__nand3_1
x22 n42 n46 n58 n62 n52 vss vss vdd_d vdd_d n68 sky130_fd_sc_hd__a221oi_1
x23 n43 n48 vss vss vdd_d vdd_d n69 sky130_fd_sc_hd__nor2_1
x24 n41 n42 vss vss vdd_d vdd_d n70 sky130_fd_sc_hd__nor2_1
x25 n68 n69 n70 n67 vss vss vdd_d vdd_d n71 sky130_fd_sc_hd__o31ai_1
x26 n53 n41 n42 n50 vss vss vdd_d vdd_d n72 sky130_fd_sc_hd__and4b_1
x27 n55 n72 vss vss vdd_d vdd_d n73 sky130_fd_sc_hd__nand2_1
x28 n46 n73 vss vss vdd_d vdd_d n74 sky130_fd_sc_hd__and2_0
x29 n52 n73 n62 vss vss vdd_d vdd_d n75 sky130_fd_sc_hd__a21oi_1
x30 n41 n42 n54 vss vss vdd_d vdd_d n76 sky130_fd_sc_hd__nand3_1
x31 n55 n76 vss vss vdd_d vdd_d n77 sky130_fd_sc_hd__xor2_1
x32 n75 n77 n55 n49 vss vss vdd_d vdd_d n78 sky130_fd_sc_hd__a2bb2oi_1
x33 n78 vss vss vdd_d vdd_d n79 sky130_fd_sc_hd__clkinv_1
x34 n53 n49 vss vss vdd_d vdd_d n80 sky130_fd_sc_hd__nand2_1
x35 n53 n64 vss vss vdd_d vdd_d n81 sky130_fd_sc_hd__xor2_1
x36 n58 n62 n73 n52 vss vss vdd_d vdd_d n82 sky130_fd_sc_hd__a22oi_1
x37 n81 n82 n80 vss vss vdd_d vdd_d n83 sky130_fd_sc_hd__o21ai_0
x38 n41 n49 vss vss vdd_d vdd_d n84 sky130_fd_sc_hd__xnor2_1
x39 n85 n52 n72 n55 vss vss vdd_d vdd_d n86 sky130_fd_sc_hd__nand4b_1
x40 n58 n59 n48 vss vss vdd_d vdd_d n87 sky130_fd_sc_hd__a21o_1
x41 n44 n45 n85 vss vss vdd_d vdd_d n88 sky130_fd_sc_hd__nor3_1
x42 n89 n90 n91 vss vss vdd_d vdd_d n92 sky130_fd_sc_hd__or3b_1
x43 n44 n92 n45 vss vss vdd_d vdd_d n93 sky130_fd_sc_hd__o21ai_0
x44 n58 n61 n88 vss vss vdd_d vdd_d n94 sky130_fd_sc_hd__a21oi_1
x45 n74 n87 n93 n94 vss vss vdd_d vdd_d n95 sky130_fd_sc_hd__nor4bb_1
x46 n29 n96 vss vss vdd_d vdd_d n97 sky130_fd_sc_hd__nor2b_1
x47 n97 n61 n56 n54 vss vss vdd_d vdd_d n98 sky130_fd_sc_hd__nand4b_1
x48 n57 n60 n86 n93 n98 vss vss vdd_d vdd_d n99 sky130_fd_sc_hd__o2111ai_1
x49 n55 n52 n72 vss vss vdd_d vdd_d n100 sky130_fd_sc_hd__nand3_1
x50 n45 n54 n56 vss vss vdd_d vdd_d n101 sky130_fd_sc_hd__nand3_1
x51 n55 n85 n52 n72 n44 vss vss vdd_d vdd_d n102 sky130_fd_sc_hd__a41oi_1
x52 n92 n101 n102 vss vss vdd_d vdd_d n103 sky130_fd_sc_hd__o21ai_0
x53 n99 n103 vss vss vdd_d vdd_d n104 sky130_fd_sc_hd__nor2b_1
x54 n66 n83 vss vss vdd_d vdd_d n105 sky130_fd_sc_hd__and2_0
x55 n99 n103 vss vss vdd_d vdd_d n106 sky130_fd_sc_hd__xor2_1
x56 n78 n106 vss vss vdd_d vdd_d n107 sky130_fd_sc_hd__nand2_1
x57 n71 n107 n84 n105 vss vss vdd_d vdd_d n108 sky130_fd_sc_hd__nor4bb_1
x58 n105 n107 vss vss vdd_d vdd_d n109 sky130_fd_sc_hd__nor2_1
x59 n66 n71 n83 vss vss vdd_d vdd_d n110 sky130_fd_sc_hd__nor3_1
x60 n78 n110 n106 vss vss vdd_d vdd_d n111 sky130_fd_sc_hd__a21boi_0
x61 n105 n107 n110 vss vss vdd_d vdd_d n112 sky130_fd_sc_hd__nor3_1
x62 n59 n92 n88 vss vss vdd_d vdd_d n113 sky130_fd_sc_hd__a21oi_1
x63 n74 n87 n113 vss vss vdd_d vdd_d n114 sky130_fd_sc_hd__nor3_1
x64 n89 n60 n114 vss vss vdd_d vdd_d n115 sky130_fd_sc_hd__o21ai_0
x65 n90 n89 vss vss vdd_d vdd_d n116 sky130_fd_sc_hd__nand2b_1
x66 n59 n114 vss vss vdd_d vdd_d n117 sky130_fd_sc_hd__nand2_1
x67 n89 n90 vss vss vdd_d vdd_d n118 sky130_fd_sc_hd__nand2_1
x68 n90 n115 n116 n117 vss vss vdd_d vdd_d n119 sky130_fd_sc_hd__o2bb2ai_1
x69 n89 n114 n115 vss vss vdd_d vdd_d n120 sky130_fd_sc_hd__o21a_1
x70 cmp n28 n57 n61 n36 vss vss vdd_d vdd_d n121 sky130_fd_sc_hd__a41o_1
x71 cmp n27 n57 n61 n35 vss vss vdd_d vdd_d n122 sky130_fd_sc_hd__a41o_1
x72 cmp n26 n57 n61 n34 vss vss vdd_d vdd_d n123 sky130_fd_sc_hd__a41o_1
x73 cmp n25 n57 n61 n33 vss vss vdd_d vdd_d n124 sky130_fd_sc_hd__a41o_1
x74 cmp n24 n57 n61 n32 vss vss vdd_d vdd_d n125 sky130_fd_sc_hd__a41o_1
x75 cmp n23 n57 n61 n31 vss vss vdd_d vdd_d n126 sky130_fd_sc_hd__a41o_1
x76 cmp n22 n57 n61 n30 vss vss vdd_d vdd_d n127 sky130_fd_sc_hd__a41o_1
x77 n27 n61 n97 vss vss vdd_d vdd_d n128 sky130_fd_sc_hd__nand3_1
x78 n28 n95 vss vss vdd_d vdd_d n129 sky130_fd_sc_hd__nor2_1
x79 n95 n128 n129 vss vss vdd_d vdd_d n130 sky130_fd_sc_hd__a21oi_1
x80 n26 n61 n97 vss vss vdd_d vdd_d n131 sky130_fd_sc_hd__nand3_1
x81 n27 n95 vss vss vdd_d vdd_d n132 sky130_fd_sc_hd__nor2_1
x82 n95 n131 n132 vss vss vdd_d vdd_d n133 sky130_fd_sc_hd__a21oi_1
x83 n25 n61 n97 vss vss vdd_d vdd_d n134 sky130_fd_sc_hd__nand3_1
x84 n26 n95 vss vss vdd_d vdd_d n135 sky130_fd_sc_hd__nor2_1
x85 n95 n134 n135 vss vss vdd_d vdd_d n136 sky130_fd_sc_hd__a21oi_1
x86 n24 n61 n97 vss vss vdd_d vdd_d n137 sky130_fd_sc_hd__nand3_1
x87 n25 n95 vss vss vdd_d vdd_d n138 sky130_fd_sc_hd__nor2_1
x88 n95 n137 n138 vss vss vdd_d vdd_d n139 sky130_fd_sc_hd__a21oi_1
x89 n23 n61 n97 vss vss vdd_d vdd_d n140 sky130_fd_sc_hd__nand3_1
x90 n24 n95 vss vss vdd_d vdd_d n141 sky130_fd_sc_hd__nor2_1
x91 n95 n140 n141 vss vss vdd_d vdd_d n142 sky130_fd_sc_hd__a21oi_1
x92 n22 n61 n97 vss vss vdd_d vdd_d n143 sky130_fd_sc_hd__nand3_1
x93 n23 n95 vss vss vdd_d vdd_d n144 sky130_fd_sc_hd__nor2_1
x94 n95 n143 n144 vss vss vdd_d vdd_d n145 sky130_fd_sc_hd__a21oi_1
x95 n22 n95 vss vss vdd_d vdd_d n146 sky130_fd_sc_hd__nor2_1
x96 n61 n95 n146 vss vss vdd_d vdd_d n147 sky130_fd_sc_hd__a21oi_1
x97 n45 n58 n48 n44 vss vss vdd_d vdd_d n148 sky130_fd_sc_hd__a211o_1
x98 n89 n90 n91 vss vss vdd_d vdd_d n149 sky130_fd_sc_hd__nor3_1
x99 n85 n73 n60 vss vss vdd_d vdd_d n150 sky130_fd_sc_hd__o21a_1
x100 n50 n53 n55 vss vss vdd_d vdd_d n151 sky130_fd_sc_hd__nor3_1
x101 cal_skip n70 n151 vss vss vdd_d vdd_d n152 sky130_fd_sc_hd__and3_1
x102 cal_skip n70 n151 vss vss vdd_d vdd_d n153 sky130_fd_sc_hd__nand3_1
x103 ti3 n150 n152 n149 n45 vss vss vdd_d vdd_d n154 sky130_fd_sc_hd__a32oi_1
x104 n91 n116 vss vss vdd_d vdd_d n155 sky130_fd_sc_hd__nor2_1
x105 cmp n155 vss vss vdd_d vdd_d n156 sky130_fd_sc_hd__nand2_1
x106 n45 n156 vss vss vdd_d vdd_d n157 sky130_fd_sc_hd__nand2_1
x107 n150 n153 n148 vss vss vdd_d vdd_d n158 sky130_fd_sc_hd__a21oi_1
x108 n157 n158 vss vss vdd_d vdd_d n159 sky130_fd_sc_hd__nand2_1
x109 n18 n159 n148 n154 vss vss vdd_d vdd_d n160 sky130_fd_sc_hd__o2bb2ai_1
x110 ti2 n150 n152 n155 n45 vss vss vdd_d vdd_d n161 sky130_fd_sc_hd__a32oi_1
x111 n89 n91 n90 vss vss vdd_d vdd_d n162 sky130_fd_sc_hd__nor3b_1
x112 cmp n162 vss vss vdd_d vdd_d n163 sky130_fd_sc_hd__nand2_1
x113 n45 n163 vss vss vdd_d vdd_d n164 sky130_fd_sc_hd__nand2_1
x114 n158 n164 vss vss vdd_d vdd_d n165 sky130_fd_sc_hd__nand2_1
x115 n17 n165 n148 n161 vss vss vdd_d vdd_d n166 sky130_fd_sc_hd__o2bb2ai_1
x116 ti1 n150 n152 n162 n45 vss vss vdd_d vdd_d n167 sky130_fd_sc_hd__a32oi_1
x117 n91 n118 vss vss vdd_d vdd_d n168 sky130_fd_sc_hd__nor2_1
x118 cmp n168 vss vss vdd_d vdd_d n169 sky130_fd_sc_hd__nand2_1
x119 n45 n169 vss vss vdd_d vdd_d n170 sky130_fd_sc_hd__nand2_1
x120 n158 n170 vss vss vdd_d vdd_d n171 sky130_fd_sc_hd__nand2_1
x121 n16 n171 n148 n167 vss vss vdd_d vdd_d n172 sky130_fd_sc_hd__o2bb2ai_1
x122 ti0 n150 n152 n168 n45 vss vss vdd_d vdd_d n173 sky130_fd_sc_hd__a32oi_1
x123 n39 n92 n45 vss vss vdd_d vdd_d n174 sky130_fd_sc_hd__o21ai_0
x124 n158 n174 vss vss vdd_d vdd_d n175 sky130_fd_sc_hd__nand2_1
x125 n15 n175 n148 n173 vss vss vdd_d vdd_d n176 sky130_fd_sc_hd__o2bb2ai_1
x126 n38 n98 vss vss vdd_d vdd_d n177 sky130_fd_sc_hd__nand2b_1
x127 cmp n29 n57 n61 n37 vss vss vdd_d vdd_d n178 sky130_fd_sc_hd__a41o_1
x128 n28 n61 n97 vss vss vdd_d vdd_d n179 sky130_fd_sc_hd__nand3_1
x129 n29 n95 vss vss vdd_d vdd_d n180 sky130_fd_sc_hd__nor2_1
x130 n95 n179 n180 vss vss vdd_d vdd_d n181 sky130_fd_sc_hd__a21oi_1
x131 scan n96 n100 vss vss vdd_d vdd_d n182 sky130_fd_sc_hd__mux2_1
x132 n52 n70 n151 vss vss vdd_d vdd_d n183 sky130_fd_sc_hd__nand3_1
x133 n52 n152 n183 n85 vss vss vdd_d vdd_d n184 sky130_fd_sc_hd__a22o_1
x134 n89 n90 n91 vss vss vdd_d vdd_d n185 sky130_fd_sc_hd__nand3_1
x135 n59 n185 vss vss vdd_d vdd_d n186 sky130_fd_sc_hd__nand2_1
x136 cmp n59 n149 n185 vss vss vdd_d vdd_d n187 sky130_fd_sc_hd__nand4_1
x137 ti4 n153 vss vss vdd_d vdd_d n188 sky130_fd_sc_hd__nor2_1
x138 n150 n188 vss vss vdd_d vdd_d n189 sky130_fd_sc_hd__nand2_1
x139 n187 n189 n148 vss vss vdd_d vdd_d n190 sky130_fd_sc_hd__a21oi_1
x140 n158 n186 n19 vss vss vdd_d vdd_d n191 sky130_fd_sc_hd__a21oi_1
x141 n190 n191 vss vss vdd_d vdd_d n192 sky130_fd_sc_hd__nor2_1
x142 n89 n90 n114 n91 vss vss vdd_d vdd_d n193 sky130_fd_sc_hd__a31oi_1
x143 n114 n186 n193 vss vss vdd_d vdd_d n194 sky130_fd_sc_hd__a21oi_1
x144 clk_buf n177 rst_n_buf vss vss vdd_d vdd_d n38 sky130_fd_sc_hd__dfrtp_1
x145 clk_buf n127 rst_n_buf vss vss vdd_d vdd_d n30 sky130_fd_sc_hd__dfrtp_1
x146 clk_buf n126 rst_n_buf vss vss vdd_d vdd_d n31 sky130_fd_sc_hd__dfrtp_1
x147 clk_buf n125 rst_n_buf vss vss vdd_d vdd_d n32 sky130_fd_sc_hd__dfrtp_1
x148 clk_buf n124 rst_n_buf vss vss vdd_d vdd_d n33 sky130_fd_sc_hd__dfrtp_1
x149 clk_buf n123 rst_n_buf vss vss vdd_d vdd_d n34 sky130_fd_sc_hd__dfrtp_1
x150 clk_buf n122 rst_n_buf vss vss vdd_d vdd_d n35 sky130_fd_sc_hd__dfrtp_1
x151 clk_buf n121 rst_n_buf vss vss vdd_d vdd_d n36 sky130_fd_sc_hd__dfrtp_1
x152 clk_buf n178 rst_n_buf vss vss vdd_d vdd_d n37 sky130_fd_sc_hd__dfrtp_1
x153 clk_buf n147 rst_n_buf vss vss vdd_d vdd_d n22 sky130_fd_sc_hd__dfrtp_1
x154 clk_buf n145 rst_n_buf vss vss vdd_d vdd_d n23 sky130_fd_sc_hd__dfrtp_1
x155 clk_buf n142 rst_n_buf vss vss vdd_d vdd_d n24 sky130_fd_sc_hd__dfrtp_1
x156 clk_buf n139 rst_n_buf vss vss vdd_d vdd_d n25 sky130_fd_sc_hd__dfrtp_1
x157 clk_buf n136 rst_n_buf vss vss vdd_d vdd_d n26 sky130_fd_sc_hd__dfrtp_1
x158 clk_buf n133 rst_n_buf vss vss vdd_d vdd_d n27 sky130_fd_sc_hd__dfrtp_1
x159 clk_buf n130 rst_n_buf vss vss vdd_d vdd_d n28 sky130_fd_sc_hd__dfrtp_1
x160 clk_buf n181 rst_n_buf vss vss vdd_d vdd_d n29 sky130_fd_sc_hd__dfrtp_1
x161 clk_buf n182 rst_n_buf vss vss vdd_d vdd_d n96 sky130_fd_sc_hd__dfrtp_1
x162 clk_buf n184 rst_n_buf vss vss vdd_d vdd_d n85 sky130_fd_sc_hd__dfrtp_1
x163 clk_buf n176 rst_n_buf vss vss vdd_d vdd_d n15 sky130_fd_sc_hd__dfrtp_1
x164 clk_buf n172 rst_n_buf vss vss vdd_d vdd_d n16 sky130_fd_sc_hd__dfrtp_1
x165 clk_buf n166 rst_n_buf vss vss vdd_d vdd_d n17 sky130_fd_sc_hd__dfrtp_1
x166 clk_buf n160 rst_n_buf vss vss vdd_d vdd_d n18 sky130_fd_sc_hd__dfrtp_1
x167 clk_buf n192 rst_n_buf vss vss vdd_d vdd_d n19 sky130_fd_sc_hd__dfrtp_1
x168 clk_buf n120 rst_n_buf vss vss vdd_d vdd_d n89 sky130_fd_sc_hd__dfrtp_1
x169 clk_buf n119 rst_n_buf vss vss vdd_d vdd_d n90 sky130_fd_sc_hd__dfrtp_1
x170 clk_buf n194 rst_n_buf vss vss vdd_d vdd_d n91 sky130_fd_sc_hd__dfrtp_1
x171 clk_buf n195 rst_n_buf vss vss vdd_d vdd_d n196 sky130_fd_sc_hd__dfrtp_1
x172 clk_buf n196 rst_n_buf vss vss vdd_d vdd_d n47 sky130_fd_sc_hd__dfrtp_1
x173 clk_buf n99 rst_n_buf vss vss vdd_d vdd_d n45 sky130_fd_sc_hd__dfrtp_1
x174 clk_buf n103 rst_n_buf vss vss vdd_d vdd_d n44 sky130_fd_sc_hd__dfrtp_1
x175 clk_buf n84 rst_n_buf vss vss vdd_d vdd_d n41 sky130_fd_sc_hd__dfrtp_1
x176 clk_buf n71 rst_n_buf vss vss vdd_d vdd_d n42 sky130_fd_sc_hd__dfrtp_1
x177 clk_buf n66 rst_n_buf vss vss vdd_d vdd_d n50 sky130_fd_sc_hd__dfrtp_1
x178 clk_buf n83 rst_n_buf vss vss vdd_d vdd_d n53 sky130_fd_sc_hd__dfrtp_1
x179 clk_buf n79 rst_n_buf vss vss vdd_d vdd_d n55 sky130_fd_sc_hd__dfrtp_1
x180 clk_buf n112 rst_n_buf vss vss vdd_d vdd_d n12 sky130_fd_sc_hd__dfrtp_1
x181 clk_buf n111 rst_n_buf vss vss vdd_d vdd_d n40 sky130_fd_sc_hd__dfrtp_1
x182 clk_buf n104 rst_n_buf vss vss vdd_d vdd_d n14 sky130_fd_sc_hd__dfrtp_1
x183 clk_buf n109 rst_n_buf vss vss vdd_d vdd_d n20 sky130_fd_sc_hd__dfrtp_1
x184 clk_buf n108 rst_n_buf vss vss vdd_d vdd_d n21 sky130_fd_sc_hd__dfrtp_1
x185 vss vss vdd_d vdd_d n195 nc185_LO sky130_fd_sc_hd__conb_1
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
