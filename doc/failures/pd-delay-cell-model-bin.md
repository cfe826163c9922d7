# 1.6 uA in power-down at the slow corner, from the kit's delay cell

**Seen:** the first whole run of `pd` gave 15 nA at tt and 20 nA at ff_hot (both at 85 C), but
1585 nA at ss_cold's process and supply at 85 C, decaying slowly from 2.2 uA after en fell.
Each analog block alone, powered down at that corner, drew under 0.3 nA.

**Cause:** the four sky130_fd_sc_hd__dlygate4sd3_1 cells that delay chg (always-on) contain a
pfet_01v8_hvt of W=0.42, L=0.5, whose model bin at the ss corner fails BSIM4's parameter check
(negative Dsub and Pclm: "Fatal error ... parameter checking" unless model checks are off, as
they are in the sign-off's runs). The broken bin conducts: one cell alone drew 389 nA at ss,
85 C, 1.62 V with its input low; clkdlybuf4s50_1 and dlymetal6s2s_1 drew 0.01 nA there.

**Fix:** the delay chain is four sky130_fd_sc_hd__clkdlybuf4s50_1 (about 0.45 ns each at tt, the
same as the cell it replaces), whose devices are in sound bins; `pd` then gave 27.8 nA at the
slow corner at 85 C. For the next cells: try a kit cell alone at each corner at 85 C before
putting it on the always-on rail.
