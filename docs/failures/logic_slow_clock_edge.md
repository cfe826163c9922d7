# Logic as kit cells miscounted under a slow clock edge

**Seen.** The kit-cell view of the logic (spice/baize_logic_cells.spice), run in ngspice at tt
with the smoke deck's clock (2 MHz, 5 ns edges through 1 kOhm), lost counts: the wake counter went
9, 8, 9 instead of 9, 10, 11, the first trial code came out 11000 instead of 10000, and valid
never rose in 60 us. The same netlist passed the self-checking bench in Icarus with the kit's
functional models, and so did the d_cosim view in ngspice.

**Cause.** The synthesised netlist had no clock buffer: the bench's clock edge, 5 ns and slowed
further by the 1 kOhm source and 24 clock pins, reached every dfrtp directly. The kit's Liberty
characterises these flip-flops for input slews up to about 1.5 ns; under a 5 ns edge the
flip-flop's internal clock phases overlap long enough for the next state, which settles a few
hundred ps after the edge, to race through: a hold failure that a functional model cannot show.

**Fix.** mk/logic_cells.py puts a kit clock buffer (sky130_fd_sc_hd__clkbuf_4) between clk and
the flip-flops, and a buf_4 on rst_n, as the flow's clock tree does for the drawn logic. The
kit-cell run is repeated with the smoke deck's stimulus (see the lead's report of the run).
