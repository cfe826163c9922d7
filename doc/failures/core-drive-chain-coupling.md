# baize_core layout: gate-drive chain stages coupled track to track

**Seen.** With the extracted core in the channel's benches, stress at ff_hot rose from 2.032 V
(schematic) to 2.149 V, the largest excursions now on the delay chain's devices (MN5, MN6 2.149 V).

**Cause.** The chain's nets (sb, st, sbd, d1 to d5, sbdd) had their tracks side by side in three
channels and their spines side by side: 15 fF to each neighbouring stage, against about 7 fF to
the rails. Successive stages switch in opposite directions, so each edge kicks the neighbouring
node past its rail. Leaving a blank track between stages cut this to 9 fF (2.094 V).

**Fix.** A grounded shield track between successive stages in every channel, and on both sides of
z (the switch gate's drive node, next to sbdd and vg before). Successive stages now couple 3 fF.
stress at ff_hot on the extracted core: 2.026 V, against 2.032 V on the schematic; the row stays
open for the edges the schematic already shows.
