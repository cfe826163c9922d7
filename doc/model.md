# Model of the trip

The model in `model/baize.py` predicts the calibrated trim code and the trip resistance of the
channel from a handful of equations. Its parameters are measured at the corner by the block decks
in `benches/model_blocks/`, which the command bench `model` (`benches/model.py`) runs through the
corner's models and cells, so no parameter is set by hand. The bench then bisects the trip of the
whole channel at Cox of 5 and 8 pF and prints `trip_err_pct`, the worst of
|model - transistors| / transistors over the two, which the row `model_agreement` holds within 5%.

## Equations

The charge current at trim code n, with the half unit h on (half = 1) only in the decision:

    I = Iu (N0 + n + h half) + e(n)

Iu and N0 are the least-squares line through the currents of the 32 codes on the reference path.
e(n) is the measured current less that line, kept for every code and for both paths, and h is the
mean difference between the decision's current and the calibration's, in LSB.

The force node charges from 0 V for T = 5 us (10 cycles of the 2 MHz clock):

    V = I R (1 - exp(-T / (R C)))

with R = Rref and C = Cref + C_ref on the reference, and R = Rsol and C = Cox + C_el on the
electrode. C_ref and C_el are what the transistors hang on each node while the sampler tracks: the
hold capacitor through the switch, the buffer's input, the charge source's output and switches,
and the channel's wire loads on the force and sense nets.

The comparator turns when the buffered sample reaches the threshold plus its own offset, so the
sensed voltage at which the channel turns is

    Vt = k vdd + Vos,cmp - Vped - Vdroop - Vos,buf

with k the measured divider ratio (7/36 by design), Vped the pedestal of the sampled voltage,
Vdroop the change of the held voltage from just after the switch opens to the strobe one clock
period later, and Vos,buf the buffer's offset at the strobe.

The calibration is the logic's own search. The bits are tried from the most significant down,
and a trial keeps its bit while the reference's V stays at or below Vt. The decision holds that
code with the half unit on, and the trip resistance is the Rsol for which the electrode's V
equals Vt. It is found by bisection, since V rises monotonically with Rsol up to I T / C.

## Parameters

| parameter | block deck | how it is measured |
|---|---|---|
| Iu, N0, e(n), h | `isrc.sp` | operating points of bias, charge source and core, both force nodes held at 7/36 vdd, every code on the reference path with the half unit off and on the electrode path with it on |
| Rref, Cref | `refz.sp` | operating point at 7/36 vdd, and an ac current at 1 MHz |
| C_ref, C_el, Ch | `node.sp` | a voltage ramp on the force node at 0.1 and 0.2 V/us with code 16 charging and the sampler tracking, C from the difference of the ramp's currents over 0.3 to 0.4 V (the source current and the resistor's current cancel) |
| Vped, Vdroop, Vos,buf | `core.sp` | the drawn core behind the reference's nominal impedance (141 kOhm, 6.5 pF) at 7/36 vdd, the bias and the threshold divider and comparator as its load |
| k, Vos,cmp | `cmp.sp` | the divider at its operating point, and a bisection of the sampled level with the comparator driven by the core's buffer and strobed one clock period after the switch opens |
| noise | `noise.sp` | `.noise` of the tracking sampler on the reference with code 16 charging |

The comparator's offset is measured with the buffer driving its input, as in a conversion, and the
divider is taken from its operating point. A first cut read both from a deck that drives the
comparator through 1 kOhm and strobes it 1.4 us after power-up. Its divider was still settling
there and read 1.9 mV high, and the model calibrated to code 13 at tt against the transistors' 12
(doc/failures/model-threshold-settling.md).

## Agreement at the sign-off corners

Figures from run H, the sign-off run of `.ci/run` on a clean clone (2026-12-24), where the bench
`model` runs at the three corners. The model's parameters come from the block decks with the five
drawn blocks extracted from their layouts, and the transistor trips from stored-code wakes of the
whole channel (the same blocks extracted, the other cells as schematics, logic in d_cosim). The
transistors' trip is the middle of the last bisection bracket, 0.5% wide, so an agreement of
0.25% means that the model lies inside that bracket.

| corner | code, model / transistors | Rref (kOhm) | 5 pF, model / transistors (kOhm) | 8 pF, model / transistors (kOhm) | trip_err_pct |
|---|---|---|---|---|---|
| tt | 12 / 12 | 141.00 | 139.97 / 140.32 | 145.45 / 145.81 | 0.25 |
| ss_cold | 14 / 14 | 153.33 | 146.31 / 146.67 | 153.10 / 153.48 | 0.25 |
| ff_hot | 8 / 9 | 128.49 | 129.79 / 125.11 | 133.55 / 128.73 | 3.75 |

At ff_hot the model's calibration ends one code below the transistors', so its trips lie one
code step (about 3.7%) above theirs. With the transistors' code 9 the model gives 125.41 and
128.64 kOhm, 0.2% and 0.07% from the transistors. The comparator's offset in the model's
parameters moved from -0.431 to -0.551 mV at ff_hot when the comparator was drawn compact. Which
parameter moved the model's code was not run apart; a calibration that ends close to a code edge
can take either code for a fraction of a millivolt. The
row's 5% holds one code step; the agreement of the prediction itself is the figure with the
transistors' code.

The parameters in the earlier run (2026-12-23, first comparator layout; Vt from the equation
above):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Iu (nA) | 76.09 | 62.21 | 100.56 |
| N0 | 21.003 | 21.003 | 21.341 |
| h (LSB) | 0.516 | 0.518 | 0.510 |
| largest trim error, e(n) / Iu (LSB) | 0.004 | 0.007 | 0.008 |
| Cref (pF) | 6.500 | 7.296 | 5.746 |
| C_ref, C_el (pF) | 3.067, 3.097 | 3.302, 3.332 | 2.769, 2.799 |
| Ch with the buffer's input (pF) | 2.990 | 3.232 | 2.689 |
| pedestal (mV) | -0.466 | -0.389 | -0.677 |
| droop to the strobe (uV) | -18.7 | -13.6 | -24.1 |
| buffer offset (mV) | +0.050 | +0.080 | +0.012 |
| comparator offset (mV) | +0.059 | +0.308 | -0.431 |
| k | 0.19708 | 0.19708 | 0.19749 |
| Vt (mV) | 355.23 | 319.90 | 391.29 |

A corner takes 21 wakes (one calibrated wake and two bisections of ten stored-code wakes each)
and the block decks. In that run they took 6.6 to 7.0 minutes a corner with the two bisections
side by side, beside the rest of the sign-off run. The search for each trip now starts from the
model's trip and steps away from it by 1%, doubling, until the bead flips, then halves the
bracket to 0.5% and decides its ends again: a corner took 11 wakes and 7.8 minutes at tt in a
`signoff sim` run beside two other simulations (2026-12-23, five drawn blocks extracted, the
mux placed), where the bracket is 0.5% wide.

The input pair of the buffer was lengthened from L = 2 to L = 5 after the bench was first run
(doc/failures/ota-gain-low-supply-fast-hot.md). Its larger gate adds about 0.17 pF to the hold
node (Ch with the buffer's input 2.99 pF against 2.82 pF at tt), and the agreement did not move.

## Noise

ngspice has no periodic noise analysis, so the sampled noise is an estimate. `noise.sp` takes the
noise on the hold node while the sampler tracks the reference, with code 16 charging, integrated
from 1 kHz to 10 GHz (drift slower than 1 kHz moves the calibration and the decision alike), and
splits it by block. The reference resistor's noise is checked against 4kTR at 100 Hz in every run
(`rnoise_ratio`, 1.000 at each corner), because a silent poly resistor would make the estimate
meaningless.

| estimate (uV rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C: the core and the reference resistor (`ktc_uv`) | 35.2 | 32.6 | 42.3 |
| sqrt(kT / Ch) for comparison (`ktc_ideal_uv`) | 37.2 | 34.2 | 42.9 |
| the bias and the charge source (`chg_noise_uv`) | 322 | 288 | 377 |
| all (`noise_uv`) | 324 | 290 | 379 |
| all, in percent of Vt (`noise_trip_pct`) | 0.09 | 0.09 | 0.10 |

Run: the sign-off run above.

The kT/C term counts the core and the reference resistor alone, as `.noise` splits the devices,
and lies somewhat below sqrt(kT / Ch). The larger term is the charge current's own noise (the bias
resistors and the source's mirrors) across Rref, so the trip's noise is set by the charge source
and not by the hold capacitor. The total is 0.09 to 0.10% of Vt rms in one conversion, against the
0.1% that the trip budget allows for noise.

## Trip against Cox

`make model-sweep` (outside CI) runs the same block decks at tt, sweeps the model over Cox from 3 to
12 pF with the calibrated code held, and bisects the whole channel at 3, 5, 8 and 12 pF.

<!-- model sweep: written by make model-sweep (tools/model_report.py) -->
| Cox (pF) | model (kOhm) | transistors (kOhm) | model - transistors (%) | transistors' trip |
|---|---|---|---|---|
| 3 | 139.68 | 139.42 | +0.19 | bisected |
| 5 | 141.06 | 140.79 | +0.19 | bisected |
| 8 | 145.94 | 146.22 | -0.19 | bisected |
| 12 | 159.15 | 159.45 | -0.19 | bisected |

| Cox (pF) | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|
| model trip (kOhm) | 139.7 | 140.2 | 141.1 | 142.3 | 143.9 | 145.9 | 148.5 | 151.5 | 155.0 | 159.1 |

tt, 1.8 V, 27 C, calibrated code 12, Rref 141.00 kOhm. The model's parameters come from the block runs of the same command, the transistor trips from stored-code wakes of the whole channel (extracted core, other cells as schematics). Made by `make model-sweep`.
<!-- end of model sweep -->

![trip resistance against Cox, model and transistors](trip_vs_cox.png)

The trip rises with Cox because the electrode settles less in 5 us, and calibration on the
reference (6.5 pF with about 2.9 pF of its own) leaves it near Rref between 3 and 6 pF. At 7 pF the
model gives 143.9 kOhm, 2.1% above Rref, beside the +2.15% that the trip row bisects at tt in
the sign-off run.
