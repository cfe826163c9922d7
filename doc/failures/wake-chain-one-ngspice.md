# Wakes of a chain in one ngspice: the logic's first outputs lost

**Seen.** A second `tran` of the whole channel in the same ngspice did not give the figures of a
fresh run. Runs of 2026-12-24 at tt on the trip bench's cells (the five drawn blocks extracted),
141 kOhm and 7 pF, each wake set by `alter` of rsol, vskip and vti0 to vti4:

| wake | fresh run | second wake in one ngspice |
|---|---|---|
| stored code 12 after a calibrated wake | 345.666 mV, 4 364 points | 346.016 mV, 4 368 points |
| calibrated after a stored-code wake | 345.685 mV, 19 887 points | 345.685 mV, 19 861 points, largest step 0.4798 ns against 0.4794 |
| stored code 12 after `destroy all` | valid at 19.75 us | no valid in 21.5 us |

The discharge output of the logic (`xch.xlogic.b_dis`) was at 0 V 20 ns into the second wake,
where a fresh run has it at 1.8 V from the start. Resetting the circuit with `reset` or
`alterparam` reads and expands the netlist again, which is what a chain was meant to avoid, and
it gave a held voltage 0.24 mV off in an earlier trial.

**Cause.** ngspice's Verilator shim (`verilator_shim.cpp`, built into the d_cosim library by
vlnggen) keeps the outputs that it last reported in a static array, and reports an output only
when it differs from that array. d_cosim builds a new model for every analysis, but the library
stays loaded in the process (it holds GNU unique symbols, so `dlclose` never unloads it), and the
array still holds the last wake's final outputs. An output whose reset value equals its last
value (the discharge gate, asserted at the end of a wake and during reset) is never passed to
the bridges, and the output stays at d_cosim's initial 0 until it changes. The array also
survives `reset`, which is the likely cause of the earlier 0.24 mV (that trial was not run
again). A second fault is ngspice's own: destroying the plot of the latest analysis also frees
the event-driven data that the next analysis starts from.

**Fix, tried and not adopted.** A build of the library from a copy of the installed shim whose
`Cosim_setup` clears the array, and a channel that keeps one ngspice in pipe mode for the wakes
of one cox, supply, temperature and window (rsol, vskip and vti0 to vti4 set with `alter`, the
ring period with `altermod`, a `tran` of the wake's own length, and only the plot before the
latest destroyed). With both, every second and later wake gave exactly the figures of its fresh
run (held voltage to 1 uV, code, bead, t_valid_us, largest step in a window, unresolved and
points):

| wake, in the order run | held voltage | points | largest step in a window |
|---|---|---|---|
| calibrated, 141 kOhm | 345.685 mV | 19 887 | 0.479 ns |
| stored code 12, 141 kOhm | 345.666 mV | 4 364 | 0.479 ns |
| stored code 12, 120 kOhm | 299.293 mV | 4 369 | 0.476 ns |
| stored code 12, 141 kOhm, 0.45 ns ring | 345.666 mV | 6 686 | 0.239 ns |
| stored code 12, 120 kOhm, 0.9 ns ring again | 299.293 mV | 4 369 | 0.476 ns |
| calibrated, 120 kOhm, after a stored-code and a calibrated wake | 299.312 mV | 19 836 | 0.480 ns |

Four stored-code wakes (141 and 120 kOhm, 141 kOhm with the 0.45 ns ring, 160 kOhm) took 212 s
of CPU as separate runs and 183 s in one ngspice, one after the other on the same loaded machine,
with the same figures. ngspice's own counts give 1.3 to 3.2 s a run for reading and expanding the
netlist; the rest of the difference was not broken down, and part of it may be the load. A
calibrated wake takes 146 to 163 s and gains a few percent at most.

The trip bench at tt and 7 pF (`signoff sim`, 2026-12-24, the five drawn blocks extracted) ran
its eleven wakes in one ngspice in 15.9 minutes and as separate runs in 16.3 minutes, with every
wake's figures and the bench's printed figures the same (code 12, rtrip_k = 143.4634,
err_pct = 1.7500, r7_dv_pct = -0.0059).

**Status.** The benches keep a fresh ngspice for every wake. Expansion is not the 27 to 42 s a
wake that an earlier profile gave, and the whole chain gained 2.5%, which does not pay for
building the simulator's shim from a patched copy. The fault in the shim stands for any bench
that would run two analyses of the logic in one ngspice.

