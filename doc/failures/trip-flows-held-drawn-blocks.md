# trip: the stored-code flow holds 0.12% more than the calibrated one with the blocks drawn

**Seen.** The row trip_flows_held_alike (trip.r7_dv_pct, within +-0.1%) in the whole sign-off
run of `.ci/run` on a clean clone (2026-12-23), with baize_isrc, baize_cmp, baize_refz,
baize_vth and the core extracted: +0.124% at tt, +0.124% at ss_cold and +0.029% at ff_hot. With
only the core extracted it read -0.0014% at tt. A sample carried from the previous conversion
(design review R7, 1.5 mV at 0.35 V) would read 0.43%.

**Cause.** Not yet established. The figure compares the first conversion after a stored-code
wake with the calibrated flow's decision conversion at the same Rsol, so a difference of
0.12% (about 0.4 mV) is a difference between the first and the sixth conversion after wake.
The drawn charge source carries 3.4 pF of wiring on its mirror and cascode nodes against 15 fF
of estimates, which would lengthen its settling after wake, and is the first suspect. It was
not simulated apart.

**Effect.** The trip row itself is met at every corner (+0.98% at tt, -2.93% at ss_cold, +2.54%
at ff_hot) and the two flows decide alike beside the final bracket (trip_flows_agree = 1).

**Status.** Unmet and in `signoff/pending`. Next: ref_start's current settling at the first
charge on the extracted charge source, and the held voltages of the first and sixth conversions
printed apart.
