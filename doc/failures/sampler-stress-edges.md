# baize_bsw: stress row missed on switching edges (open, out of reach)

**Seen.** stress at ff_hot (vdd 1.98 V, vin 0 to vdd - 0.3 V): vmax_v = 2.032 V against 1.98 V.
The devices that pass the input or the boosted gate stay well inside for the whole run
(Msw 1.73 V, Mb 1.72 V; boosted gate at most 3.20 V). The excess is on switching edges only:
at the hold edge Z overshoots to about 2.00 V while the switch gate undershoots to about
-0.03 V (Mtop 2.032 V), and every rail-to-rail inverter node overshoots its rail by 10 to 45 mV
(Miller feed-through of its input edge), which alone puts those devices at 1.99 to 2.02 V.

**Cause.** The row's limit equals the ff_hot supply, so any excursion of a switched node beyond a
rail counts, however short. Tried and worse: M4 at 2 um (M6 2.22 V), M8 at L = 1 (Mtop
2.18 V), M6 at L = 0.5 (M6 2.14 V). Better: M8's source on vin instead of cbot (2.045 to 2.032 V).

**Duration.** benches/stress_post.py times every excursion from the stress bench's waveforms
(ff_hot, `signoff sim signoff/baize.toml stress --corner ff_hot`, schematic, 0.5 ns step limit).
Counted from 1 mV over the rating, because nodes that leakage holds at a rail sit up to 0.1 mV
beyond it for microseconds, the longest excursion lasts 1.0 ns and all of them add up to 55 ns
over the 13 us run. Above 2.0 V no excursion lasts longer than 0.24 ns.

On the extracted core (the same bench, `signoff sim` after the core was drawn) the worst device
reaches 2.026 V. The longest excursion past 1.981 V lasts 3.2 ns (mp10 of the delay chain, as
en falls mid-track at 12 us), 302 ns in all, and the longest past 2.0 V lasts 0.72 ns (mtop).

The crossings showed that the slow corner at the top of the supply stresses the switch as much
(ss, 0 C, 1.98 V), so the row now runs at ss_cold and ff_hot with vdd at 1.98 V. On the
extracted core at ss_cold and 1.98 V the worst device reaches 2.023 V (mchg and mprot), the
longest excursion past 1.981 V lasts 4.0 ns and all of them add up to 454 ns
(`signoff sim signoff/baize.toml stress --corner ss_cold`).

**Why it stays open.** Any static CMOS gate whose input swings rail to rail pushes its output
beyond the rail for a few ns through its own gate-drain capacitance, and at the top of the
supply the rail is the device rating itself. A gate-drive chain without that overshoot would
need edges so slow that the hold edge moves, and the three changes that slowed or weakened a
stage (M4 at 2 um, M8 at L = 1, M6 at L = 0.5) each raised another device's stress instead.
With the input up to vdd - 0.3 V the best figure was 2.026 V at ff_hot (2.023 V at ss_cold),
on the extracted core.

**Status.** Open, and in the pending list, as out of reach after the three recorded attempts.
The best figure is now 2.0147 V at ff_hot and 2.0195 V at ss_cold with the compliance clamp
(below). The row is held as written: every device at every instant, as the design
review's finding R3 asks. The durations are resolved only to the bench's 0.5 ns step limit.

**An open electrode at vdd.** The scan bench showed that an open electrode charges to within
25 mV of vdd (`open-electrode-reaches-vdd.md`), so the stress bench's input was raised to vdd
instead of vdd - 0.3 V. With the same sources, `signoff sim signoff/baize.toml stress` at 1.98 V
(2026-12-23, extracted core) read 2.042 V at ff_hot (m4, on the hold edge at 6.0 us, with vin
at vdd) and 2.025 V at ss_cold; the longest excursion past 1.981 V lasts 3.3 and 4.1 ns. The
excess is again on switching edges only, and the three attempts above were made at the old
level.

**With the compliance clamp.** baize_clamp now stops an open electrode at 1.21 V at ff_hot and
1.33 V at ss_cold (1.98 V, the largest charge current), and the stress bench's input rises to
that level (`open-electrode-reaches-vdd.md`). benches/stress_post.py also reads each device's
bulk now, as design review R25 asks: gate to bulk counts while a device is off (a gate drive under
0.3 V), and the junctions to the substrate are a figure of their own (vj_max_v), outside vmax_v.
`signoff sim signoff/baize.toml stress` at 1.98 V, extracted core:

| corner | vmax_v | worst devices | longest past 1.981 V | in all | vj_max_v |
|---|---|---|---|---|---|
| ff_hot | 2.0147 V | mprot and mchg, vg 35 mV under vss at the hold edge (6.006 us) | 3.2 ns | 299 ns | 2.41 V |
| ss_cold | 2.0195 V | mn3 and mn4, st as en falls mid-track (12.002 us) | 4.0 ns | 450 ns | 2.38 V |

The sampling nfet itself falls to 1.679 V at ff_hot and 1.509 V at ss_cold (2.031 V with the
input at vdd). Gate to bulk while off adds nothing to either figure: the old post-processing
gives the same 2.0147 and 2.0195 V on the same waveforms. The excess is still on switching edges
only, in the inverters of the delay chain and at the boosted gate's hold edge, as above, and the
row stays out of reach. The largest junction voltage is the protecting nfet's drain (vg, up to
2.41 V) over the substrate.

**With the compact core.** The core redrawn compact gives 2.0482 V at ff_hot and 2.1607 V at
ss_cold (`signoff sim signoff/baize.toml stress`, 2026-12-25), mtop and mchg at the hold edge:
with 11 fF on vg in place of 46 fF the gate falls to vss while Cb still holds ctop above vdd
(`core-compact-hold-edge-stress.md`). The schematic reads 2.0341 and 2.0472 V the same day.

**The gate pull-down gated later.** Mpd now pulls vg down through Mdl, an nfet on d2, so vg falls
two stages after sbd and four ahead of M4 (`sampler-stress-attempt-5.md`). On the compact core
`signoff sim signoff/baize.toml stress` at 1.98 V (2026-12-25, extracted core) reads:

| corner | vmax_v | worst devices |
|---|---|---|
| ff_hot | 2.0491 V | mprot and mchg, vg under vss as Mpd lets go at the track edge (8.0013 us) |
| ss_cold | 2.0544 V | m4 at the track edge (11.0016 us), mn9 and mn10 of the delay chain at the hold edge (9.0017 us) |

The schematic reads 2.0269 and 2.0393 V (`--schematic`, the same day). mtop and mchg, which set
2.1607 V at ss_cold, now reach 2.013 V. Every figure left over is again
an edge: the delay inverters overshoot their rails by up to 72 mV at ss_cold, more than on the
row-and-channel core, whose wiring loaded every stage, and the row stays out of reach.

