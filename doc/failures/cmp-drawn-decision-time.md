# baize_cmp: the drawn latch decides five times slower than its schematic

**Seen.** cmp_od on the extracted comparator decides in 80.5 ns at tt, 161.9 ns at ss_cold and
51.8 ns at ff_hot, against 14.9 ns (tt) and 8.3 ns (ff_hot) on the schematic
(`signoff run signoff/cmp.toml`). The whole-channel decks held the step under 0.5 ns for only
50 ns after each strobe edge, and the constraints of the logic's flow let cmp arrive at most
100 ns after the clock edge.

**Cause.** The schematic's wire-load estimates were 1 fF on op and on. Drawn, op and on carry
31 fF and xp and xn 20 fF of wiring, mostly on the metal4 spines and the metal3 tracks of the
row-and-channel floorplan. The 2 uA tail charges all of it before the latch's nfets turn on, so
the integration phase, not the regeneration, sets most of the decision time.

**Fix.** The benches follow the drawn comparator: `benches/strobe_steps.inc` holds the step for
240 ns after each strobe edge, `decide` checks the step over the 200 ns after each edge, and
`flow/baize_ctrl.sdc` lets cmp arrive up to 200 ns after the edge. The strobe stays high for a
whole clock cycle (500 ns) and the logic reads cmp at its end, so the decision at ss_cold
leaves about 300 ns. A denser floorplan of the latch,
with op and on on short metal1 and metal2 wires, would bring the time back towards the
schematic's and is not drawn yet.
