* make step-record's reference: the ring toggles for the whole tpoint_window after every strobe
* edge, rising and falling, as the decks did before their window closed at the latch's decision
.param tpoint_period=0.9n tpoint_window=100n

atp_sense [%vd(xch.c_strobe 0)] [tp_strobe] tpoint_sense
atp_delay tp_strobe tp_strobe_late tpoint_delay
atp_gate [tp_strobe tp_strobe_late] tp_window tpoint_gate
atp_ring [tp_window tp_ring] tp_ring tpoint_ring
atp_out [tp_ring] [tpoint] tpoint_out
rtpoint tpoint 0 1k

.model tpoint_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model tpoint_delay d_buffer rise_delay={tpoint_window} fall_delay={tpoint_window}
.model tpoint_gate d_xor rise_delay=1p fall_delay=1p
.model tpoint_ring d_nand rise_delay={tpoint_period} fall_delay={tpoint_period}
.model tpoint_out dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
vtpwin tpoint_win 0 {tpoint_window}
