# trip: the stored-code flow holds 0.12% more than the calibrated one with the blocks drawn

**Seen.** The row trip_flows_held_alike (trip.r7_dv_pct, within +-0.1%) in the whole sign-off
run of `.ci/run` on a clean clone (2026-12-23), with baize_isrc, baize_cmp, baize_refz,
baize_vth and the core extracted: +0.124% at tt, +0.124% at ss_cold and +0.029% at ff_hot. With
only the core extracted it read -0.0014% at tt. A sample carried from the previous conversion
(design review R7, 1.5 mV at 0.35 V) would read 0.43%.

**Cause.** The logic kept the code at 0 through the wake and loaded trim_in on the clock edge
into the decision, so in the stored-code flow the trial units and the half unit of the charge
source switched on together. Its gate line vpg jumped about 37 mV (4 mV in the calibrated flow,
whose code moves one bit at a time) and had not settled when the charge started. In the drawn
block vcas also couples about 12 fF to the t4 track and 11 fF to the half unit's (design review
R20).

**Fix.** `rtl/baize_ctrl.sv` loads trim_in on the first clock edge of the wake count when
cal_skip = 1 and holds it to the next wake, so the charge source settles through the 12 us wake.
cal_skip is read on the same edge. The logic's bench, the reset bench and the random-state wake
check the new rule, and the kit-cell view was regenerated. A trip run at tt on the fixed logic,
stopped after the first point beside the bracket, read 341.004 mV in the calibrated flow and
340.956 mV with the stored code (-0.014%). The clean-clone `.ci/run` of 2026-12-24 (run G in
`doc/ci-time.md`) read -0.0056% at tt, -0.0092% at ss_cold and +0.0065% at ff_hot.

**Status.** Out of `signoff/pending`. The bias lines' shielding from the switched tracks is left
to the compact charge source.
