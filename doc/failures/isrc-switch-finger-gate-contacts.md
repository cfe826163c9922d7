# baize_isrc: multi-finger switches shorted vdd to vss in the first drawing

**Seen.** First cut of `layout/baize_isrc.tcl`: the match (`signoff extract signoff/isrc.toml
baize_isrc`) refused the layout because vdd and vss were one net, and the extraction held eight
stray sky130_fd_pr__cap_var_lvt devices along the bottom of the switch row.

**Cause.** The wide L = 0.15 switches (MTfix, MTR, MTg3, MTg4) were drawn as multi-finger devices.
At that length the kit's generator puts the gate contacts of alternate fingers at the bottom, even
with botc = 0. Those contacts sat on the row's n-tap strip (the stray varactors), and the metal1
gate strap that wire_dev draws over the bounding box of all poly contacts then covered the source
and drain contacts, so the always-on switches' gates (vss) were strapped to their sources (vdd).

**Fix.** Each of those switches is drawn as parallel nf = 1 devices of W = 3.5 or 4 (six for
MTfix, two for MTR and MTg3, four for MTg4), which the match merges back into the schematic's
single device. The cascodes at L = 0.5 keep their fingers, since their gate contacts all fit on
top. The match then passed.
