# trip: the simulator's time step, not the input, decided close comparisons

**Seen.** The whole-channel decks ran with a step limit of 10 ns (trip, trip_drift) or 50 ns
(decide, wake_faults). The trip run at ff, 85 C, 1.62 V (trip_range_fast_hot_low_supply) kept
code 3 and gave +6.84%. At tt the stored-code wake read a bead at 141.0 kOhm and no bead at
142.1 kOhm, so `agree` was 0. The other trip figures of that sign-off run were -2.15 to +0.98%
over the corners, -1.76 to +3.32% over 8 mismatch seeds, and -3.32% at slow, 0 C, 1.98 V.

**Cause.** baize_cmp regenerates in 9 to 18 ns at the fast corner. A step of 10 ns or more
crosses the regeneration, and the integrator resolved inputs of a few mV either way (a 10 ns
step read -6.3 mV as above the threshold, a 1 ns step decided monotonically within about
1 mV). The calibration's last trials sit that close to vth, so the code and every trip figure
carried about +-6 mV (+-2% of the trip) of numerical error. At ff, 85 C, 1.62 V the trial of
code 4 (about 3 mV under vth) was read as above and dropped.

**Fix.** `benches/strobe_steps.inc` places breakpoints every 0.9 ns for 50 ns after each strobe
edge, from a digital ring on its own node, so the step there stays under 0.5 ns. The decide
and wake_faults decks and the trip benches' wake deck print the largest step in the 40 ns
after each strobe edge (`strobe_dt_ns`). A decision taken with a larger step counts as wrong
in decide and wake_faults, and fails the run in the trip benches. The trip bisection decides
both ends of its last bracket again with half the ring period and fails on a reversal.
`agree` compares the calibrated flow with the stored code at Rsol 3% outside each end of that
bracket and is a row (trip_flows_agree). The trip bench lists baize_core without its children,
which its netlist already carries, so baize_bsw and baize_ota are defined once.

**Result.** Schematic, `signoff sim signoff/baize.toml trip` at one corner each, Cox 7 pF,
no mismatch:

| corner | vdd | code | err_pct | agree |
|---|---|---|---|---|
| tt | 1.8 V | 12 | -0.20% | 1 |
| ss_cold | 1.62 V | 14 | -1.76% | 1 |
| ff_hot | 1.98 V | 8 | -0.20% | 1 |
| ff_hot (trip_range_fast_hot_low_supply) | 1.62 V | 4 | -0.20% | 1 |
| ss_cold (trip_range_slow_cold_high_supply) | 1.98 V | 18 | +0.98% | 1 |

Under mismatch (trip_mismatch, tt, 8 fixed seeds, `--samples 8`) the codes were 10 to 14, the
trip -1.37 to +2.93% (sigma 1.42%), and agree was 1 in every sample.

The bisection's last bracket is 0.39% of Rref wide, so -0.20% means a trip between -0.39% and
0% of Rref. At tt a copy of the trip run's stored-code deck at Rref, printing vbuf and vth just
before the strobe, put the held voltage 0.27 mV above vth, so the trip lies about 0.08% under
Rref there. At ff, 85 C, 1.62 V the calibration now keeps code 4,
and the trip moved from +6.84% to -0.20%. At ss, 0 C, 1.98 V it moved from -3.32% to +0.98%.
Over the three corners the trip now spans -1.76 to -0.20% (it was -2.15 to +0.98%), and over
the 8 seeds -1.37 to +2.93% (it was -1.76 to +3.32%).

After the bias mirrors were mended and the core was drawn, the whole sign-off run of `.ci/run`
on a clean clone (2026-12-23, extracted core) gave code 12 and +1.76% at tt, code 14 and -1.76%
at ss_cold, code 9 and -0.20% at ff_hot, code 4 and +0.98% at ff, 85 C, 1.62 V, code 19 and
+0.59% at ss, 0 C, 1.98 V, and +0.59 to +2.93% over the 8 seeds (codes 11 to 14), with agree 1
everywhere.
