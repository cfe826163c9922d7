# baize_mux drawn: wiring into the gate drive's held nodes raised the stress (reduced, row open)

**Seen.** The first drawn mux (CG at the bottom of each slice's cap stack, CS and CA above it
with their lanes side by side at the slice's right edge, the buses fel and kel on adjacent metal3
tracks) passed its own configuration, but in `signoff sim signoff/baize.toml stress --corner
ff_hot` mux_vmax_v rose from 1.98010 V on the schematic to 1.98688 V. The worst device was the
hold nfet mh1 at 5.0253 us, 25 ns after s1 rose. The extraction held 2.8 fF from in to gp in
every slice, 0.54 fF from gn to gp, 0.33 fF from gn of one slice to in of the slice before it,
and 14.3 fF from fel to kel.

**Cause.** gp is held at a rail only through RS (199 kOhm), and in and gn only through RA and RG.
While a slice is selected, in and gn rise with 80 and 40 ns time constants and gp is still held
at vdd, so a coupling capacitance C lifts gp past vdd by about RS C dV/dt: 5 mV for each fF from
in and 10 mV for each fF from gn. A falling gn pushes the idle neighbour's in below vss in the
same way, and a select's edge lifts inv directly, since inv carries only a few fF. The schematic
has none of these capacitances, so it reads only the devices' own overlap. The lanes of in and gp
ran beside each other for 17 um, and CG's plate faced CS's across a 1.3 um gap.

**Fix.** The slice was redrawn so that gp has no wire of its own. CS lies at the bottom of the
stack and reaches the p gates and RS's end by two short drops, and its grounded edge stands
between its plate and the lanes of gn and in. A grounded metal4 line runs between the plates of
CS and CG and another at each slice's right edge, and a grounded resistor finger separates the
arrays of neighbouring slices. RS's gp end is the array's outer finger, and its inv end lies
beside RG's gn end, where the coupling is harmless. The select and gn cross inv on metal1 under
a grounded metal2 patch, and kel runs under a grounded metal3 line apart from fel.

| form, ff_hot at 1.98 V | in to gp | gn to gp | s to inv | mux_vmax_v | worst device |
|---|---|---|---|---|---|
| schematic | | | | 1.98010 V | min2 at 11.0002 us |
| first cut | 2.815 fF | 0.542 fF | 0.067 fF | 1.98688 V | mh1 at 5.0253 us |
| CS at the bottom | 0.015 fF | 0.584 fF | 0.067 fF | | |
| grounded line between CS and CG | 0.015 fF | 0.125 fF | 0.067 fF | 1.98290 V | min2 at 11.0001 us |
| grounded patches at the crossings of inv | 0.006 fF | 0.145 fF | 0.024 fF | 1.98125 V | min2 at 11.0001 us |

The capacitances are from `signoff extract signoff/mux.toml baize_mux` and the figures from
`signoff sim signoff/baize.toml stress --corner ff_hot`, each on the layout of its row
(2026-12-25). Runs of the same deck with capacitors removed from the extracted netlist, not kept,
located the rest: without every capacitance between in, gn, s, inv and gp the figure was
1.98051 V, and without only those from s to inv 1.98100 V.

**Status.** Open. mux_stress stays missed on the drawn mux by 1.25 mV at ff_hot and 1.21 mV at
ss_cold, against 0.10 and 0.07 mV on the schematic, and the row stays out of reach. What is left
is about 0.024 fF from each select to its own inv and a few tenths of a fF into gp from fel, e,
kel and the neighbouring slice.
