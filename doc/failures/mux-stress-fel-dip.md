# baize_mux stress: fel dipped below vss when the discharge nfet let go (dip fixed, row open)

**Seen.** The stress bench at vdd 1.98 V, with the drive stage kept (mux-stress-discharge-kick.md):
mux_vmax_v = 1.9835 V at ff_hot and 1.98323 V at ss_cold against 1.98 V. The devices are the idle
force pfets, 0.1 ns after dis falls at the start of each charge, and the excursion past 1.981 V
lasts 0.40 ns at ff_hot (0.37 ns at ss_cold).

**Cause.** The discharge nfet (W=1, as in baize_isrc) released fel with a kit-cell edge. Its
channel charge and gate overlap pulled fel 3.5 mV below vss (3.2 mV at ss_cold), because the bus
is 0.26 pF and the selected electrode is reached only through the force gate's resistance. Every
idle force pfet holds its gate at vdd with one side on fel, so each saw vdd plus the dip. The
figure was the same for all three drive stages tried (first cut 1.98350 V at that moment), so no
change of the drive stage could move it.

**Fix.** The charge source's two discharge gates now take dis through baize_clamp's rc (199 kOhm
of res_high_po and a 0.1 pF MIM, about 20 ns), so they let go while their channels still tie fel
and fref to vss and the channel charge leaves through vss. The current starts 2 ns after dis
falls, behind the delay cells, and then lifts fel through the channel that is still closing. In
the stress bench the rc is driven by dis with a 0.1 ns edge, and the open electrodes are charged
by 6 uA into the clamp.

| corner, 1.98 V | fel's lowest | mux_vmax_v | worst device |
|---|---|---|---|
| ff_hot, before | -3.5 mV | 1.9835 V | idle force pfets at the release |
| ff_hot | -0.036 mV | 1.98010 V | min2, as s2 rises at 11.0002 us |
| ss_cold | -0.023 mV | 1.98007 V | min1, as s1 rises at 5.0201 us |

The figures are from `signoff sim signoff/baize.toml stress` at each corner (fel_min_mv and
mux_vmax_v). What is left of the dip lies in the 2 ns before the current starts, where the rc's
first slope (about 90 mV/ns) couples through the discharge nfet. A second rc section took it to
-3 uV at ff_hot in a run of the same deck, but in a reduced deck of the release (two discharge
nfets, the bus, 1.4 kOhm and 8 pF) it sent 38 to 42 ns worth of the charge current to vss,
against 9 to 10 ns with one section and 1 ns with the kit-cell edge. One section was kept, since
the mux's figure no longer depends on the dip.

The slower release does not delay the discharge that matters for the selects. When the select
moves on at the start of a discharge, the next electrode is charged by what is left on fel and on
the previous electrode while both slices conduct: 97 mV at ff_hot with the clamp and the rc,
against 117 mV before with the electrode at vdd and a kit-cell edge. In both cases it is back
under 0.1 mV within 300 ns of the 1 us discharge.

In the channel itself the release no longer pulls fel below vss, but the steering edge 1.2 ns
later still does, through the drawn charge source: -0.60 mV at tt against -4.16 mV before, and
fref_i -22.6 mV (`isrc-steering-edge-kick.md`). The stress bench has no steering edge.

**Status.** Open. The row is held as written. Without the dip the worst device is the mux's own
drive stage, 1.98010 V at ff_hot and 1.98007 V at ss_cold, so the row is still missed by 0.1 mV.
That part is the Miller feed-through of the input rc into the inverter (0.10 mV), the discharge
edge's tail through RS (0.06 mV) and fel's rise coupled onto the idle pfets' gates (0.03 mV). A
larger RS lowers the second and raises the third, and a slower or second-order input filter
lowers the first. Exploratory runs of two slices on an ideal bus, not kept, found no form that
stays within the 5 uV that the printed figure (six digits) would need.
