# baize_core compact layout: the boosted node left high at the hold edge

**Seen.** With the core drawn compact, `signoff sim signoff/baize.toml stress` (1.98 V,
2026-12-25, extracted core) read 2.0482 V at ff_hot and 2.1607 V at ss_cold, against 2.0147 and
2.0195 V on the row-and-channel core before it and 2.0341 and 2.0472 V on the schematic
(`--schematic`, same day). The worst devices are mtop and mchg, between ctop and vg. At the hold
edge at ss_cold, with the input at the clamp (1.33 V), vg is at vss 1.62 ns after smp starts to
fall, while cbot is still at 0.83 V and ctop at 2.13 V. cbot falls under 0.1 V 0.16 ns later.

**Cause.** The gate pull-down (Mpd, driven by sbd) and the bottom plate's pull-down (M4, driven by
sbdd six inverters later) race at the hold edge. Until M4 takes cbot down, Cb holds ctop above vdd,
and once vg is at vss that excess appears across mtop and mchg. The row-and-channel core carried
46 fF of wiring on vg, and its shielded channels loaded every stage of the delay chain. vg fell
slowly, the boost was lower (ctop peaked at 2.37 V at ff_hot, 2.57 V now) and sbdd rose 3.2 ns
after sbd, so mchg had pulled ctop to vdd before vg reached vss. In the schematic the chain is fast enough that cbot falls
before vg. The compact core lies between the two: vg carries 11 fF and falls fast, while the chain
takes about 0.4 ns from sbd to sbdd at ss_cold.

The same bench on the drafts of the compact core:

| draft | ff_hot | ss_cold |
|---|---|---|
| switch in two rows with channels between, successive chain stages coupled 1.5 to 1.7 fF | 2.1106 V | 2.1545 V |
| gate-drive logic drawn as standard-cell pairs, successive stages coupled 0.09 fF | 2.0476 V | 2.1333 V |
| as above, with Mtop and the gate pull-down beside the logic (vg 7 fF, z 3 fF) | 2.1149 V | 2.3534 V |
| as above, caps moved above the switch (signed off) | 2.0482 V | 2.1607 V |

The third draft was taken back: a lighter vg and a faster z leave ctop higher when vg reaches vss.

**Fix.** None in the layout. Slowing vg with added wire would buy the figure back by lowering the
boost, which is a change of the switch's design and belongs in its schematic (the pull-down's
timing against M4's), not in the drawing. In the schematic, Mpd now pulls vg down through an nfet
on d2 (Mdl), so the gate starts to fall two stages after sbd, four ahead of M4
(`sampler-stress-attempt-5.md`). At ss_cold cbot is then down before vg reaches vss.

**Result.** The hold edge no longer sets the figure. With Mdl, `signoff sim signoff/baize.toml
stress` (1.98 V, extracted core, 2026-12-25) reads 2.0491 V at ff_hot and 2.0544 V at ss_cold, and
mtop and mchg reach 2.0049 and 2.013 V at ss_cold. The row stays open and out of reach
(`sampler-stress-edges.md`), now set by the delay inverters' overshoot beyond the rails and by vg
kicked under vss as Mpd lets go at the track edge. Every other row that reads the core is met.
