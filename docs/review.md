# Review table

The findings of the design reviews of the plan, each with the bench or test that shows it in
this project and its result. Figures are from the schematic (xschem leaf cells with estimated
wire loads, transistors throughout), from the runs named in each row. "Not shown yet" means
the bench that would show it is not built; such items stand in `signoff/pending`.

## First review of the plan (findings R1 to R8)

| finding | what the project does | shown by | result |
|---|---|---|---|
| R1 the gated logic has no safe wake reset | `baize_pwr`: iso_n = en AND vdd_d detected high, with an asymmetric delay (rises 55 to 75 ns after en, after vdd_d; falls within 3 ns of en); the logic's reset is iso_n, released through two flip-flops on clk; whole-channel benches take the logic's reset from that transistor-level net | `wake_faults` (supply ramp with en high; en glitch mid-calibration; shorted electrode), `decide` | met: all 3 cases right at all 3 corners, valid low for 50 us after each wake-up; a wake from random logic state is not shown yet (pending: the logic as kit cells does not hold state when clocked in ngspice) |
| R2 controls from the gated rail float in power-down | vdd_d is clamped to vss in power-down (a header and a clamp driven as an inverter), so the logic's nets sit at a rail and it leaks nothing; every crossing control goes through a kit lpflow isolation cell on the always-on rail with its safe state; en on every block | `pd` prints the current and each crossing net's level; row `pd_nets_at_rails` | met: 27.8 nA worst (ss_cold process and supply at 85 C; 20.3 nA at ff_hot, 15.2 at tt), after a kit delay cell with a broken model bin at ss was replaced (docs/failures/pd-delay-cell-model-bin.md); every crossing control within 0.004 mV of its rail |
| R3 the sampler is over-stressed above 0.6 V | `baize_bsw`: protecting nfet in the gate pull-down, the boost pfets' n-wells on the boosted node | `stress` at ff_hot, row `sampler_stress` | unmet, pending: 2.032 V against 1.98 V at ff_hot, on switching edges only (the boosted gate reaches 3.20 V and stays within 1.98 V of its source and drain) |
| R4 sampler budgets taken at typical | Ch 2.5 pF with the hold node on the MIM top plate; sampled error and droop run at every corner with the pedestal printed apart | `sample_err`, `droop` | met on the schematic: sampled error at most 0.76 mV (ff_hot), pedestal -0.44 to -0.73 mV; droop at most 0.006 mV (85 C, ff_hot); the rows bind on the extracted core, not drawn yet |
| R5 the buffer cannot reach 0.1 V | pfet_01v8_lvt pair with its n-well at vdd, output stage in weak inversion | `ota_ac` (A0 printed at 0.1, 0.35 and 0.6 V), `sample_err` at 0.1 V | A0 at 0.1 V: 57.7 dB (tt), 53.5 (ff_hot), 59.1 (ss_cold), above the 50 dB target; at 0.6 V 69.1 to 69.7 dB, above 66; phase margin at least 80.6 deg |
| R6 the trim search truncates and sat on the major carry | half unit on in the decision conversion; N0 = 21 puts the typical code at 12; units drawn one by one; "a trial keeps its bit while vbuf < vth" in the RTL and its bench | `logic_tb` (every code as the target, the half-unit step), `isrc_dc` (half_lsb), `trip`, `trip_mismatch` | met: logic_tb 0 failures over 55 targets (every code, the half-unit step), on the RTL and the gates; half unit 0.51 to 0.52 LSB; trip -2.15 to +0.98% over the corners, -1.76 to +3.32% over 8 seeds |
| R7 the stored-code trip run measures a different conversion | the switch is closed during discharge so every conversion starts at 0 V; the charge current is settled at the first charge | `ref_start` prints the charge current's settling at 12 us; `trip` prints `agree` (stored-code decision against the calibrated flow's at the same Rsol) | the charge current at the first charge is within 0.04% of its settled value (ss_cold; 0.03% at tt); the held voltage of the first conversion after a stored-code wake differs from the calibrated flow's decision conversion by at most 0.31% (tt; under 0.05% at the other corners and seeds), `r7_dv_pct` in `trip`; `agree` is 0 where the trip lies within about 1% of the 141 kOhm used for the comparison (tt and 2 of 8 seeds): printed, no row |
| R8 CI time | bisection inside Rref (1 +- 25%) to 0.5%, stored-code runs end soon after valid; simulator rate measured | `docs/ci-time.md`, CI's own time | about 0.93 s of wall time a simulated microsecond for the whole channel; the whole sign-off run took 13 min 50 s on 8 cores with other work on the machine, and `.ci/run` on a clean clone 623 s in all (docs/ci-time.md) |

## Second review of the plan

| case | what the project does | shown by | result |
|---|---|---|---|
| 1 a stored trim code misses the trip limit once the supply has moved | the stored-code rule: cal_skip is allowed only while the supply is within 3% and the temperature within 10 C of the calibration's (README, port table); otherwise the host recalibrates | `trip_drift` at tt: a code calibrated at the corner, read at supply -3% and +3% and temperature -10 C and +10 C; 0.9 Rref must read no bead and 1.1 Rref a bead; rows `stored_code_*` | held for the plan; met at tt with the rule: all four drifted readings right |
| 2 the trim range, sized on three corners, runs out at 0 C and 1.98 V | N0 = 21, Iu = 77 nA at tt: the range covers N from 21.5 to 52; the required N over 45 combinations of process, supply (1.62, 1.8, 1.98 V) and temperature (0, 27, 85 C) runs from 25.5 (ff, 1.62 V, 85 C) to 39.8 (ss, 1.98 V, 0 C), from operating points of bias, isrc, refz and vth (table in the isrc schematic) | rows `trip_range_slow_cold_high_supply` (ss, 0 C, 1.98 V) and `trip_range_fast_hot_low_supply` (ff, 85 C, 1.62 V) | held for the plan (N0 about 15 ran out); with N0 = 21 met: -3.32% at ss, 0 C, 1.98 V (code near 19), +6.84% at ff, 85 C, 1.62 V (code near 4) |
