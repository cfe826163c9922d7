* the drawn StrongARM decides a 1 mV input in up to 40 ns after the strobe rises (ss_cold), and a
* 10 ns step there resolves a few-mV input the wrong way, so a gated ring toggles every
* tpoint_period from each rising strobe edge until the latch's op and on have parted by half the
* supply, or for at most tpoint_window; each toggle is a breakpoint that holds the step under
* 0.5 ns. The latch only resets on the falling edge, and once parted it has decided, so neither
* needs the ring. A latch still undecided when the window closes fails the run (strobe_check.ctl)
* a deck may set tpoint_period again after this file
.param tpoint_period=0.9n tpoint_window=100n

atp_sense [%vd(xch.c_strobe 0)] [tp_strobe] tpoint_sense
atp_delay tp_strobe tp_strobe_late tpoint_delay
atp_parted [%vd(xch.xcmp.op xch.xcmp.on) %vd(xch.xcmp.on xch.xcmp.op)] [tp_opp tp_onp] tpoint_sense
atp_gate [tp_strobe ~tp_strobe_late ~tp_opp ~tp_onp] tp_window tpoint_gate
atp_ring [tp_window tp_ring] tp_ring tpoint_ring
atp_out [tp_ring] [tpoint] tpoint_out
rtpoint tpoint 0 1k

.model tpoint_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model tpoint_delay d_buffer rise_delay={tpoint_window} fall_delay={tpoint_window}
.model tpoint_gate d_and rise_delay=1p fall_delay=1p
.model tpoint_ring d_nand rise_delay={tpoint_period} fall_delay={tpoint_period}
* edges of 1 ps merge with the toggle's own breakpoint
.model tpoint_out dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
* the window's longest span, for the decks' checks
vtpwin tpoint_win 0 {tpoint_window}
