# trip: three mismatch chains timed out once the mux was placed

**Seen.** `.ci/run` on a clean clone after the scan mode was built (2026-12-23): the rows of
`signoff/baize.toml` took 6 129 s, and three of the eight trip_mismatch chains (samples 6 to 8)
had not finished after signoff's 30 minutes, so the row gave no value and the run failed. The
other ten trip chains took 25 to 27 minutes each under full load.

**Cause.** The mux made every whole-channel run about 1.7 times slower (`doc/ci-time.md`), and
a trip chain was 16 runs: one calibrated wake, eleven stored-code wakes of the bisection (both
ends of Rref (1 +- 25%), seven halvings to 0.5% and the last bracket decided again) and the
four runs of the flows' agreement. The samples that started last shared the machine with the
drift and model chains and ran past the time-out. An ngspice profile of one stored-code wake
at tt (`rusage all`): 48.6 s in all, 26.4 s of it loading the matrix, 7.2 s factoring,
7.6 s expanding subcircuits and parameters, over 4 817 equations.

**Fix.** The search starts from a guess, Rref for the trip and carry-over benches and the
model's trip for the model bench, and steps away from it by 1% (0.2% for carry-over) doubling
each time until the bead flips; the bracket is then halved to the same 0.5% (0.1%) and decided
again as before. The trips of the last run lie within 2.2% of Rref, so a chain takes five or
six stored-code wakes in place of eleven. The whole-channel decks use ngspice's KLU solver (`benches/solver.inc`),
which gave the same figures to six digits and took 10 to 15% less time (a stored-code wake at
tt, a calibrated wake and a scan wake at ss_cold), and the stored-code wakes stop at 21.5 us,
0.55 us after their figures are read, in place of 24 us.
