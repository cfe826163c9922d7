# baize_bsw stress, attempt 5: the gate pull-down gated two stages later

**Seen.** On the compact core the stress bench read 2.0482 V at ff_hot and 2.1607 V at ss_cold.
At ss_cold the worst devices were mtop and mchg at the hold edge, where vg reached vss while cbot
was still near the input and Cb held ctop at about 2.13 V (`core-compact-hold-edge-stress.md`).

**Cause.** Mpd, on sbd, pulled vg down six inverters ahead of M4, on sbdd. With 11 fF on vg the
gate fell to vss before M4 had taken cbot down.

**Fix.** An nfet Mdl (W = 0.5, L = 0.15) on d2, two stages after sbd, in series with Mpd, between
Mpd's source and vss. At the hold edge vg now starts to fall only when d2 rises, four stages ahead
of M4, and at ss_cold cbot is down before vg reaches vss. At the track edge Mpd, still on sbd,
lets go of vg as early as before. Mpd stays next to Mprot, because an nfet on d2 in that place
kicked pp under vss when d2 fell at the track edge. Mdl is narrower than Mpd because at W = 1 the
channel charge that Mpd and Mdl release together at the track edge kicked pp and vg about 0.26 V under
vss in the schematic at ff_hot (2.2523 V on mprot). In the layout Mdl has a diffusion of its own beside
Mpd and Mprot, joined to Mpd's source on a track under the row, and d2 leaves the logic on a
shielded track to Mdl's gate. The core grows to 73.8 x 74.5 um.

**Result.** Better at ss_cold, and about the same at ff_hot. `signoff sim signoff/baize.toml
stress --corner ff_hot -j 1` and `--corner ss_cold` (1.98 V, 2026-12-25):

| corner | extracted core | worst devices (extracted) | before | schematic | before |
|---|---|---|---|---|---|
| ff_hot | 2.0491 V | mprot and mchg, vg under vss as Mpd lets go at the track edge (8.0013 us) | 2.0482 V | 2.0269 V | 2.0341 V |
| ss_cold | 2.0544 V | m4 at the track edge (11.0016 us), mn9 and mn10 of the delay chain at the hold edge (9.0017 us) | 2.1607 V | 2.0393 V | 2.0472 V |

mtop and mchg now reach 2.0049 and 2.013 V at ss_cold on the extracted core, where they reached
2.1607 V. The row is still missed, and by more than on the row-and-channel core (2.0147 and
2.0195 V). What is left is the overshoot of the minimum-size delay inverters beyond the rails
(up to 2.052 V at ss_cold and 2.046 V at ff_hot), which the lightly loaded compact drawing makes
worse, and vg kicked under vss when Mpd lets go at the track edge.

Note that at ff_hot the chain from sbd to sbdd switches within about 0.1 ns, so M4 turns on while
vg is still above vin + Vtn, as it did before this change, and later in vg's fall. With the input
at the clamp (1.21 V) Mb then draws 6.4 mV from the bench's input node at the hold edge (5 pF),
against 1.1 mV before. The held value moves by 0.6 mV at that edge either way.

Tried on the extracted netlist and not kept:

| change | ff_hot | ss_cold | why not kept |
|---|---|---|---|
| Mdl at W = 1 | 2.0461 V | 2.0552 V | the schematic at ff_hot, 2.2523 V (above) |
| Mdl on d4 in place of d2 (W = 1) | 2.0471 V | 2.0474 V | at ff_hot M4 turned on with vg still at the top |
| INV8's nfet at L = 0.5, to hold M4 on longer at the track edge | 2.0446 V | 2.0799 V | worse |
| a pfet on pp in series with INV8's pfet, so M4 turns on only as vg falls | 2.0472 V | 2.0712 V | worse at ss_cold (m4 at the track edge), although the input then moved 0.6 mV at ff_hot |

Every other row of the core holds with Mdl at W = 0.5 (`signoff run -j 2 signoff/core.toml`,
SIGNOFF PASS, and the core's rows of `signoff/baize.toml`, 2026-12-25). The row's record is in
`doc/failures/sampler-stress-edges.md`.
