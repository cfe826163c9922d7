# baize_cmp: the drawn latch decides five times slower than its schematic

**Seen.** cmp_od on the first drawn comparator, extracted, decided in 80.5 ns at tt, 161.9 ns at ss_cold and
51.8 ns at ff_hot, against 14.9 ns (tt) and 8.3 ns (ff_hot) on the schematic
(`signoff run signoff/cmp.toml`, first rising and first falling decision). The whole-channel decks held the step under 0.5 ns for only
50 ns after each strobe edge, and the constraints of the logic's flow let cmp arrive at most
100 ns after the clock edge.

**Cause.** The schematic's wire-load estimates were 1 fF on op and on. Drawn, op and on carried
31 fF and xp and xn 20 fF of wiring, mostly on the metal4 spines and the metal3 tracks of the
row-and-channel floorplan. The 2 uA tail charges all of it before the latch's nfets turn on, so
the integration phase, not the regeneration, sets most of the decision time.

**Fix.** The comparator is drawn again, compact (`layout/baize_cmp.tcl`, `doc/layout.md`,
section baize_cmp): devices abut with shared diffusion, and op, on, xp and xn stay on local
interconnect, metal1 and metal2 inside a block of 224 um² in place of 4,284 um². Extracted, op
carries 1.72 fF, on 1.71 fF, xp 2.26 fF and xn 2.25 fF, so each side's two nodes together carry
about 3.6 fF. With the tail still at 2 uA, cmp_od decides in 17.8 ns at tt, 39.6 ns at ss_cold
and 10.2 ns at ff_hot, against 14.9, 32.9 and 8.3 ns on the schematic (`signoff sim
signoff/baize.toml cmp_od` and `signoff sim signoff/cmp.toml cmp_od --schematic`, 2026-12-24,
the longest of three rising and three falling decisions). The rows cmp_decision_time (at most
25 ns at tt and ff_hot) and cmp_decision_time_ss_cold (at most 50 ns) in `signoff/baize.toml`
hold the extracted comparator to these times.

The benches were first made to follow the slow layout, with a 240 ns window. They now follow
the compact one: `benches/strobe_steps.inc` holds the step for 100 ns after each strobe edge,
every deck checks the step and the latch's decision over that window, and `flow/baize_ctrl.sdc`
lets cmp arrive up to 120 ns after the edge. The strobe stays high for a whole clock cycle
(500 ns) and the logic reads cmp at its end.
