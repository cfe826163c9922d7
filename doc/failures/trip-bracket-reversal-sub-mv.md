# trip: a bracket end decided the other way with half the step

**Seen.** In a clean-clone `.ci/run` (2026-12-24, the lean benches and the stored code loaded at
the wake's start), the trip chain of mismatch sample 1 at tt failed: "decided again, the last
bracket reversed: bead = 1 at 139383 Ohm, bead = 1 at 140080 Ohm". At 139383 Ohm the 0.9 ns ring
read no bead and the 0.45 ns ring a bead, with the same held voltage (351.680 mV) in both. The
bracket's two ends held 351.680 and 353.224 mV, so the trip lay within a fraction of a mV of its
lower end.

**Cause.** Below about a tenth of a mV of overdrive the drawn comparator's decision follows the
simulator's step through the regeneration. The bisection lands an end that close to the trip in
a few chains out of a hundred, and the check then failed the whole run, although the shorter
step had only moved the trip by less than the bracket.

**Fix.** `bisect_trip_refined` in `benches/chanrun.py`: the last bracket is still decided again
at half the ring period, and where one end reverses, the search starts again from that end at
the shorter period, with its own last bracket decided again at a quarter of the first period
(0.225 ns). A reversal there, or at both ends at once, still fails the run. The trip, model,
carry-over and offset searches use it.
