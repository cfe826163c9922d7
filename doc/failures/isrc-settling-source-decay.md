# baize_isrc: the charge current took microseconds to settle after a code step (fixed)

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
`--schematic`. At tt the error after 31 to 0 fell to 0.20% 5 us after the step and to 0.04%
10 us after it.

**Cause.** The step that switches groups off is the slow one, not the one that moves vpg most
(0 to 31 lifted vpg by 80 mV and was settled within 1 us). Each trim group then had a pfet
source switch, and an off group's switch left the units' common source (sg0 to sg4) floating.
The units kept discharging it in weak inversion, so it fell by about nVt per decade of time
(sg4 from 1.80 V to 1.54 V after 1 us, still 45 mV/us). Through the units' gate-source
capacitance this ramp pulled vpg down, by 1.04 mV at 1 us at tt against the reference branch's
transconductance, and every unit that was on delivered about 2% more. Both the fall rate
(nVt/t) and the coupling are set by the topology, not by sizes, so doubling the reference
branch's current would only have halved the error. The drawing added about 0.7 points at tt
(the source lines over the vpg poly, 7.9 fF from sfix and 4.8 fF from sg4).

**Fix.** The source switches are gone (MTg0 to MTg4 and MThalf, and the always-on MTfix and MTR
that matched their drop), and every unit's source is tied to vdd. Each group's current is
steered at its cascode's drain instead: the drain (dg0 to dg4, dhalf) goes to sum through a
pfet gated by tXb and to vss through one gated by tX, as MSD does for the whole source. All
twelve steering pfets are W = 1 um, L = 0.15 um. The largest group (g4, 1.2 uA) drops 52 mV
across its switch with sum at 0.90 V and 9 mV with fref at vdd - 0.5 V, which the cascode's
headroom absorbs, and the step from 0 to 31 puts 5 fC onto fref, 0.03% of a 5 us charge (tt,
schematic, operating points and a transient behind baize_bias). In the layout the steering
pfets share one diffusion strip where the source switches were, and each group's cascode has its
own strip with its drain between two fingers. Every unit now flows all the time, which raises
the supply current (`isrc-trim-dump-current.md`).

**Result.** `signoff sim signoff/baize.toml isrc_settle --corner X` for each corner
(2026-12-25), on the extracted source signed off by `signoff run signoff/isrc.toml` the same day:

| step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 to 31 | 0.00000% | +0.00022% | -0.00002% |
| 31 to 0 | 0.00000% | -0.00023% | +0.00005% |
| 15 to 16 | +0.00004% | +0.00013% | +0.00003% |
| 16 to 15 | -0.00007% | -0.00013% | -0.00003% |

The step from 0 to 31 moves vpg by 0.34 mV at tt (80 mV before) and vcas by 8.5 mV. The row
isrc_settling is met at all three corners.
