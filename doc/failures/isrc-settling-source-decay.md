# baize_isrc: the charge current takes microseconds to settle after a code step (open)

**Seen.** `signoff sim signoff/baize.toml isrc_settle` (2026-12-25) on the compact extracted
source behind baize_bias, loaded by the core: the charge current 1 us after a step against its
value 15 us on.

| step | tt | ss_cold | ff_hot | tt, schematic |
|---|---|---|---|---|
| 0 to 31 | -0.060% | -0.263% | +0.083% | -0.051% |
| 31 to 0 | +2.449% | +3.158% | +0.411% | +1.707% |
| 15 to 16 | +1.245% | +1.622% | +0.282% | +0.758% |
| 16 to 15 | +1.079% | +1.416% | +0.327% | +0.806% |

The row isrc_settling allows 0.1%. The schematic column is from the same bench with
`--schematic`. At tt the error after 31 to 0 falls to 0.20% 5 us after the step and to 0.04%
10 us after it.

**Cause.** The step that switches groups off is the slow one, not the one that moves vpg most
(0 to 31 lifts vpg by 80 mV and is settled within 1 us). An off group's switch leaves the
units' common source (sg0 to sg4) floating, and the units keep discharging it in weak
inversion, so it falls by about nVt per decade of time (sg4 from 1.80 V to 1.54 V after 1 us,
still 45 mV/us). Through the units' gate-source capacitance this ramp pulls vpg down, by
1.04 mV at 1 us at tt against the reference branch's transconductance, and every unit that is
on delivers about 2% more. Both the fall rate (nVt/t) and the coupling are set by the
topology, not by sizes: doubling the reference branch's current would only halve the error.
The drawing adds about 0.7 points at tt (the source and drain lines over the vpg poly, 7.9 fF
from sfix, 4.8 fF from sg4).

**Fix (not made).** Steer each group's current at its cascode's drain instead of cutting its
source: the units' sources stay at vdd, and each group's cascode drain goes to sum through a
pfet gated by tXb or to vss through one gated by tX, as the dump switch MSD does for the whole
source, and the half unit the same way. A copy of the schematic netlist changed this way (each MTgX gate tied to vss, two
W = 1 um, L = 0.15 um steering pfets a group), run in the same deck at tt, gave an error under
0.0001% for all four steps and moved vpg by 0.07 mV. It is a change of topology, so it is left
to a decision on the schematic; it adds about 2.4 uA of dumped current at tt while awake.

**Result.** Open: isrc_settling is listed in `signoff/pending`.
