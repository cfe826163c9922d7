# Logic as kit cells loses its state when clocked in ngspice (open)

**Seen.** The kit-cell view of the logic (spice/baize_logic_cells.spice) was run in ngspice at
tt with the smoke deck's stimulus (`make logic-cells-smoke`: 2 MHz clock with 5 ns edges through
1 kOhm, 60 us). It miscounted: the wake counter went 9, 8, 9, a synchroniser flip-flop changed
on a falling clock edge, the search kept a wrong code and valid rose at the wrong time or not at
all. The same netlist passes the self-checking bench and the reset test in Icarus with the kit's
functional models (benches/logic_tb.sh, benches/logic_reset.sh), and the d_cosim view passes the
same deck (make logic-smoke).

**Cause (numerical, found so far).** Around a clock edge ngspice accepts steps of about 0.5 ns,
and a master latch inside a dfrtp_1 flips while its own clock phases still hold it; the solution
rings from one timepoint to the next (Q read -0.08, 0.05, -0.03, 0.02 V). The kit's cells carry
no junction capacitance, so their latch nodes hold only gate charge, below the default charge
tolerance. With a 0.1 ns step limit the first 2.8 us came out right (10 minutes of simulation);
a 1 ns limit was still wrong at the first calibration conversion. Each of these was tried on the
same deck and did not cure it: a clock buffer (clkbuf_4) before the flip-flops, 0.1 ns or 1 ns
clock edges, `trtol=1`, `method=gear` (with or without `ngbehavior=hsa`), `chgtol=1e-16`, and
the Sparse 1.3 solver in place of KLU.

**Consequence and fix so far.** The view is used where its state is forced: the power-down bench
holds rst_n low with the clock stopped, so every flip-flop is reset and only leakage is
measured. The whole-channel benches clock the d_cosim view. The view keeps the clock and reset
buffers (a 5 ns edge is outside the slews the kit's Liberty characterises). A clocked
transistor-level run of the logic stays open: make logic-cells-smoke is a listed miss.
The wake from a random logic state (design review R1), which was to use this view, is shown at
gate level instead: the bench logic_wake starts every flip-flop of the flow's netlist at a
seeded random value in Icarus with the kit's functional cell models.
