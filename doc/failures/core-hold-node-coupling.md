# baize_core layout: hold node coupled to the bootstrap cap's bottom plate

**Seen.** The first drawn core (every spine at the far right, past all rows) gave a sampled error
that grew with the level: core_err at tt, extracted, -2.59 mV at 0.6 V against -0.60 mV on the
schematic, the pedestal running from +0.05 mV at 0.1 V to -2.53 mV at 0.6 V (ff_hot -3.03 mV).

**Cause.** The hold node's track in the channel under the switch lay next to cbot's, and both ran
about 130 um to their spines: 11.8 fF from vh to cbot, 15.7 fF from vh to vin. At the hold edge
cbot falls from vin to vss, which kicks the held value by about -11.8 fF / 2.5 pF x vin. The
switch's gate net carried 92 fF of wiring as well, against a 54 fF bootstrap cap.

**Fix.** Each spine sits beside the rows it serves (the switch's nets right of the switch's rows),
and the hold node's track has only quiet tracks beside it (vss above, vdd below),
with vin at the far edge of the channel. Extracted couplings in the signed-off layout: vh to cbot
0.56 fF, vh to vin 0.35 fF; the switch's gate net 46 fF in all. core_err at tt: 0.53 mV worst,
pedestal -0.47 to -0.49 mV over the levels.
