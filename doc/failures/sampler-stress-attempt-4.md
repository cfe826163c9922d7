# baize_bsw stress, attempt 4: the input limited by the compliance clamp

**Change.** baize_clamp on the charge source's outputs stops an open electrode at 1.21 V at
ff_hot and 1.33 V at ss_cold (1.98 V, 6 uA), where it reached vdd before
(`open-electrode-reaches-vdd.md`). The stress bench's input rises to that level, and
benches/stress_post.py reads the bulk terminals (gate to bulk while a device is off, junctions as
vj_max_v apart). The switch itself is unchanged.

**Result.** Better, still unmet: 2.0147 V at ff_hot and 2.0195 V at ss_cold against 2.042 and
2.025 V with the input at vdd (`signoff sim signoff/baize.toml stress`, 1.98 V, extracted core).
The sampling nfet falls from 2.031 to 1.679 V at ff_hot. The worst devices are mprot and mchg at
ff_hot, with the boosted gate 35 mV under vss at the hold edge, and the delay chain's mn3 and mn4
at ss_cold as en falls mid-track, so the excess is still on switching edges only. The row's record
is in `doc/failures/sampler-stress-edges.md`.
