# trip: one code lower at ff_hot once the blocks are drawn

**Seen.** With the charge source, comparator, reference and divider extracted (whole sign-off
run of `.ci/run` on a clean clone, 2026-12-23) the trip at 7 pF is +0.98% at tt (code 12),
-2.93% at ss_cold (code 14) and +2.54% at ff_hot (code 8). With only the core extracted it was
+2.15% (code 12), -1.37% (code 14) and -0.20% (code 9). At ff_hot the calibration keeps one code
less, so the trip moved by 2.74%, more than half a code there.

**Cause.** The calibration truncates to the code whose reference level is just under vth, and
the trip lands anywhere inside that code's half-unit window (about +-1.8% at ff_hot). The drawn
divider's vth is 3.9 mV (1.1%) lower than before, because its foot switch was widened to hold the
ratio (`doc/failures/vth-foot-switch-ratio.md`), and the drawn reference carries its wiring on p.
Both move the reference's crossing against the code steps, so the trip moves inside its window
and at ff_hot crosses into the next code. The same shift applies to calibration and decision,
so it is no error of the channel, only a new place inside the rounding window.

**Status.** Met at every corner. No change. The 0.1% held-voltage difference between the two
flows is a separate open row (`doc/failures/trip-flows-held-drawn-blocks.md`).
