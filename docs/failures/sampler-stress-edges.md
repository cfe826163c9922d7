# baize_bsw: stress row missed by 52 mV on switching edges (open)

**Seen.** stress at ff_hot (vdd 1.98 V, vin 0 to vdd - 0.3 V): vmax_v = 2.032 V against 1.98 V.
The devices that pass the input or the boosted gate stay well inside for the whole run
(Msw 1.73 V, Mb 1.72 V; boosted gate at most 3.20 V). The excess is on switching edges only:
at the hold edge Z overshoots to about 2.00 V while the switch gate undershoots to about
-0.03 V (Mtop 2.032 V), and every rail-to-rail inverter node overshoots its rail by 10 to 45 mV
(Miller feed-through of its input edge), which alone puts those devices at 1.99 to 2.02 V.

**Cause.** The row's limit equals the ff_hot supply, so any excursion of a switched node beyond a
rail counts, however short. Tried and worse: M4 at 2 um (M6 2.22 V), M8 at L = 1 (Mtop
2.18 V), M6 at L = 0.5 (M6 2.14 V). Better: M8's source on vin instead of cbot (2.045 to 2.032 V).

**Status.** Open, and in the pending list with its figure. The row is held as written: every
device at every instant, as the design review's finding R3 asks. Next: a look at each edge at a
10 ps step to see how long each excursion lasts and where the gate undershoot comes from.
