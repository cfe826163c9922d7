# baize_mux stress: fel dips below vss when the discharge nfet lets go (open)

**Seen.** The stress bench at vdd 1.98 V, with the drive stage kept (mux-stress-discharge-kick.md):
mux_vmax_v = 1.9835 V at ff_hot and 1.98323 V at ss_cold against 1.98 V. The devices are the idle
force pfets, 0.1 ns after dis falls at the start of each charge, and the excursion past 1.981 V
lasts 0.40 ns at ff_hot (0.37 ns at ss_cold).

**Cause.** The discharge nfet (W=1, as in baize_isrc) releases fel with a kit-cell edge. Its
channel charge and gate overlap pull fel 3.5 mV below vss (3.2 mV at ss_cold), because the bus is
0.26 pF and the selected electrode is reached only through the force gate's resistance. Every idle
force pfet holds its gate at vdd with one side on fel, so each sees vdd plus the dip. The figure
is the same for all three drive stages tried (first cut 1.98350 V at that moment), so no change of
the drive stage can move it. With dis falling over 20 ns instead (a run of the same deck, not
kept) fel dips by 30 uV and the mux's worst device is 1.98010 V, set by its own select edges.

**What could remove it.** The dip comes from the charge source's discharge switch, not from the
mux. A slower turn-off of that switch, a half-size dummy on fel driven by the inverse of dis to
take back its channel charge, or the charge current starting with the release could each keep fel
above vss. None of these is in the mux.

**Status.** Open. The row is held as written. Without the dip the mux itself reads 1.98010 V at
ff_hot and 1.98007 V at ss_cold, so the row would still be missed by 0.1 mV. That part is the
Miller feed-through of the input rc into the inverter (0.10 mV), the discharge edge's tail through
RS (0.06 mV) and fel's rise coupled onto the idle pfets' gates (0.03 mV). A larger RS lowers the
second and raises the third, and a slower or second-order input filter lowers the first.
Exploratory runs of two slices on an ideal bus, not kept, found no form that stays within the 5 uV
that the printed figure (six digits) would need.
