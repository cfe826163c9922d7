# logic smoke: an interpolated code failed an exact comparison

**Seen.** The first run of `make logic-smoke` with the scan wake printed `smoke = FAIL`,
although every figure it printed was right: code 13, esel one-hot at 1 to 128 in the eight
decisions, valid at 130.756 us and the beads 205 (11001101).

**Cause.** The deck forms each code as a weighted sum of its bits (`let code_bead = ...`) and
reads it with `meas tran ... find ... at=`. The measure interpolates between two time points,
and although both points held 205, the result was 205 - 2.8e-14, so `bead2_end eq 205` was
false. The older single-wake check of code 11 passed only because its interpolation happened
to be exact.

**Fix.** Every code is compared within half a count (`abs(code - 205) lt 0.5`), and a code that
must be zero is compared with `lt 0.5`. The deck then printed `smoke = pass` with the same
figures.
