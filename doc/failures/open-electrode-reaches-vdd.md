# An open electrode charged to within 25 mV of vdd, not to vdd - 0.3 V (fixed by a clamp)

**Seen.** In the scan bench's runs (the pattern's e2 is open, 5 us at the calibrated code) the
open electrode reached 1.798 V at tt, 1.618 V at ss_cold and 1.957 V at ff_hot (vdd 1.8, 1.62 and
1.98 V), and the sense node followed it to within 1 mV. The stress bench drove the sampling
switch and the mux only up to vdd - 0.3 V, the charge source's limit that the plan assumed. With
the stress bench's input raised to vdd, `signoff sim signoff/baize.toml stress` at 1.98 V
(extracted core, mux as a schematic) read 2.042 V at ff_hot and 2.025 V at ss_cold for the
sampling switch, and 1.9835 and 1.9832 V for the mux.

**Cause.** With nothing to sink it, the charge source's output rises until its cascoded pfets
leave saturation, and the current falls away only slowly as the output nears vdd, so after 5 us
the node sits a few mV to a few tens of mV below the rail rather than 0.3 V below it.

**Fix.** baize_clamp places one pfet on each output of the charge source, fel and fref_i, as
design review R23 asks. Each has its gate and drain on vss and its well on vdd (W=2, L=0.5), so
it conducts only once the output passes |Vtp| raised by the body effect, and an open electrode
settles where the clamp takes the whole charge current. The two pfets are equal, so the
electrode path and the reference's replica path carry the same clamp. Powered down, dis holds
both outputs at vss and the clamps carry no current.

| condition | open electrode |
|---|---|
| 85 C, 1.62 V, smallest current (code 0) to largest (code 31 and the half unit), tt, ss, ff | 1.06 to 1.14 V |
| 85 C, 1.98 V, the same currents and processes | 1.12 to 1.20 V |
| stress bench, 6 uA, ff_hot at 1.98 V | 1.207 V |
| stress bench, 6 uA, ss_cold at 1.98 V | 1.334 V |

The first rows are from `signoff sim signoff/baize.toml clamp_leak` (v_open_lo_v and
v_open_hi_v) at each corner with temp = 85 C. At the lowest level, 1.06 V against twice vth of
0.63 V at 1.62 V and 1.12 V against 0.77 V at 1.98 V, an open electrode still reads as a bead.
From 0 to 0.6 V the clamps leak at most 0.092 nA, 0.0044% of the smallest charge current
(ff, 85 C, 1.62 V), against the 0.1% of the clamp_leakage row.

A first form, with the pfet's well on its own source and its gate on a diode-connected nfet,
settled at 1.55 to 1.83 V in operating-point sweeps and was dropped, because the gate's
reference (0.6 to 0.8 V) adds to the level and needs a bias current of its own. With the gate on
vss and the well on vdd the body effect sets the level, and the turn-on is steeper, since the
source moves against a fixed well.

With the clamp, the stress bench charges its open electrodes with 6 uA into the clamp instead of
driving them to vdd. `signoff sim signoff/baize.toml stress` at 1.98 V reads 2.0147 V at ff_hot
and 2.0195 V at ss_cold for the sampling switch, and 1.98010 and 1.98007 V for the mux. Both
rows stay unmet, for reasons of their own (`sampler-stress-edges.md`, `mux-stress-fel-dip.md`).
