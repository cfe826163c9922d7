# baize_cmp layout: unequal wiring on the two sides of the latch

**Seen.** The first drawn comparator (logic inverters MI1/MI2 in the logic rows, the latch rows
left-aligned, grounded shields on both sides of every latch track) decided +1 mV wrong in
`benches/cmp_od.sp` at tt, extracted, after its first strobe, and took 131 ns to decide against
15 ns on the schematic. op and on carried 44 and 45 fF of wiring, xp 19.9 fF against 17.6 fF on
xn. With the latch rows compacted, the offset still moved past 1 mV: always 1 at ff_hot in one
track order, always 0 at tt in the next, with a trip point between +2 and +4 mV.

**Cause.** Every track ends at a spine right of the rows, so the side drawn on the left had the
longer tracks. The order of the tracks in a channel sets the length of each side's metal1 stubs,
and in one order op's stubs were 9.9 um longer than on's. Spines next to each other couple over
their whole height, and with the spines in the order xp xn op on opb onb, on took 1.4 fF from opb
and op 1.1 fF from xn, against 0.2 and 0.3 fF for their mirrors. Symmetrising only op's and on's
capacitances in the extracted netlist brought the trip point back within 1 mV.

**Fix.** The output inverters sit in the latch rows, and the nfet row is shifted so that its axis
lies under the pair's. Each side's track in a channel is painted over the same span as its
mirror's. The tracks are ordered so that each side's stubs add up to the same length over the
channels, and the spines stand in mirror order (opb xp op on xn onb). Extracted, in the signed-off
layout: xp 20.8 fF, xn 20.2 fF, op 31.0 fF, on 31.3 fF. The trip point lies between -1 and 0 mV
at all three corners, and cmp_od passes at each.
