# Layout

Every analog leaf of the channel is drawn, each by one short Magic script in `layout/`:
baize_core (the bootstrapped switch, the 2.5 pF hold cap and the buffer), baize_isrc,
baize_cmp, baize_refz, baize_vth, baize_bias, baize_pwr, baize_mux and baize_clamp. The compact
blocks paint their devices shape by shape with diffusion shared between neighbours, their inner
nets on local interconnect, metal1 and metal2: baize_cmp, baize_isrc, baize_core, baize_mux and
baize_clamp each by procedures of its own, baize_bias and baize_pwr by the strips of
`layout/strips.tcl` (below). The MIMs and res_high_po units are the kit's drawings, placed as
subcells. baize_refz and baize_vth, drawn first, place the kit's device generators in rows with
channels of metal3 tracks and metal4 spines (`layout/rows.tcl`, whose cap, resistor and
coordinate procedures the others borrow). `make layout` writes `build/layout/NAME.gds` and the
LEF abstract `build/lef/NAME.lef` (every pin on its own metal, every other shape under OBS) for
each block, and `make layout-png` draws `doc/NAME_layout.png` from the GDS
(`tools/layout_png.py`, KLayout).

Each block is signed off alone by a configuration of kind analog (`signoff/core.toml`,
`isrc.toml`, `cmp.toml`, `refz.toml`, `vth.toml`, `bias.toml`, `pwr.toml`, `mux.toml`,
`clamp.toml`): DRC in KLayout and Magic, LVS in Magic and Netgen against the xschem netlist,
capacitance extraction, the LEF, and one row on the block alone at the three corners. In
`signoff/baize.toml` every drawn block has its layout key, and so do the four kit cells of the
channel (isolation cells, delay cells and the comparator's output buffer, from the kit's own
drawing), so every bench of the channel simulates every cell extracted, with the logic in
d_cosim. No drawn block keeps a wire-load estimate in its schematic. The wires between blocks
keep theirs in the channel's netlist (`spice/baize_channel.spice`), sized from the floorplan
below.

| block | size | area | devices (dummies included) | wiring | picture |
|---|---|---|---|---|---|
| baize_core | 73.8 x 74.5 um | 5 511 um² | 94 transistors, 3 MIM caps, 1 resistor | 523 fF | `core_layout.png` |
| baize_isrc | 62.9 x 49.2 um | 3 091 um² | 193 transistors | 555 fF | `isrc_layout.png` |
| baize_cmp | 9.7 x 23.2 um | 224 um² | 38 transistors | 53 fF | `cmp_layout.png` |
| baize_refz | 79.7 x 62.5 um | 4 990 um² | 4 resistor units and 2 dummies, 4 MIM units | 305 fF | `refz_layout.png` |
| baize_vth | 88.7 x 62.9 um | 5 587 um² | 36 resistor units and 2 dummies, 1 transistor, 1 MIM | 192 fF | `vth_layout.png` |
| baize_mux | 132.0 x 46.2 um | 6 118 um² | 56 transistors, 144 resistor fingers and 9 grounded fingers, 24 MIM | 707 fF | `mux_layout.png` |
| baize_clamp | 10.1 x 25.2 um | 265 um² | 2 transistors, 12 resistor fingers, 1 MIM | 21 fF | `clamp_layout.png` |
| baize_bias | 85.9 x 39.7 um | 3 432 um² | 32 transistors and 4 of them dummies, 6 resistor units and 2 of them dummies | 275 fF | `bias_layout.png` |
| baize_pwr | 37.9 x 27.0 um | 1 023 um² | 14 transistors, 2 MIM caps | 147 fF | `pwr_layout.png` |

Areas and wiring are the figures `CELL.area_um2` and `CELL.wiring_fF` of each block's own
`signoff run signoff/NAME.toml` (2026-12-23, baize_cmp's 2026-12-24, the others'
2026-12-25), each ending SIGNOFF PASS.

Note that Magic counts the metal4 over metal3 overlap inside each MIM as wiring capacitance,
which the kit's MIM model already holds: about 71 fF for each 28.35 um unit. Of the 301 fF that
baize_refz's p carries to vss, about 283 fF is this overlap and about 18 fF is wire, and of the
99 fF on baize_vth's vth about 79 fF. The extra 4.6% on the reference's capacitance moves its
voltage after a 5 us charge by only 0.1%, because the reference is then within 0.5% of settled,
and it is common to calibration and decision only through the trip's small Cox term.

## Channel floorplan

![floorplan](floorplan.png)

`doc/floorplan.png` is drawn by `tools/floorplan.py` (`make floorplan`) from each block's LEF and
the logic's routed die. It places each block where a drawn top would: the two instances of
baize_mux side by side at the bottom, the electrode mux at the right towards the pads and the
replica at the left beside baize_refz, the charge source over the gap between them so that its
force and sense wires to both muxes run alike, the clamp beside the charge source's outputs and
the bias beside its input, and the sense path (core, comparator, divider) above. The logic
(105.4 x 105.4 um at 20% use, the flow's own die) and the power cell stand at the right. The table is the
script's own print of `make floorplan` (2026-12-25).

| block | x, y (um) | size (um) |
|---|---|---|
| baize_refz | 0.0, 0.0 | 79.7 x 62.5 |
| baize_mux, replica | 89.7, 0.0 | 132.0 x 46.2 |
| baize_mux, electrodes | 231.7, 0.0 | 132.0 x 46.2 |
| baize_bias | 99.3, 72.5 | 85.9 x 39.7 |
| baize_isrc | 195.3, 72.5 | 62.9 x 49.2 |
| baize_clamp | 268.2, 72.5 | 10.1 x 25.2 |
| baize_vth | 76.9, 131.7 | 88.7 x 62.9 |
| baize_cmp | 175.6, 131.7 | 9.7 x 23.2 |
| baize_core | 195.3, 131.7 | 73.8 x 74.5 |
| baize_ctrl (logic) | 373.7, 0.0 | 105.4 x 105.4 |
| baize_pwr | 373.7, 115.4 | 37.9 x 27.0 |

The buses between the blocks keep wire-load estimates in `spice/baize_channel.spice`. From this
floorplan the force and sense wires from the charge source to each mux are about 200 um of
metal3 (40 fF each, the replica's drawn to the same length as the electrode mux's). The buses
along the eight slices are inside the drawn mux (32 fF on fel, 29 fF on kel), and the wire from
the clamp's disg to the charge source's discharge gates is about 100 um (10 fF).

The drawn area of the channel's analog blocks, each block's figure from its own configuration:

| | drawn blocks | area |
|---|---|---|
| before the compact redraw (2026-12-24) | core 22 999, isrc 40 317, cmp 224, refz 4 990, vth 5 587 um² (bias, pwr, mux and clamp not drawn) | 74 117 um² |
| now (2026-12-25) | core 5 511, isrc 3 091, cmp 224, refz 4 990, vth 5 587, bias 3 432, pwr 1 023, mux 2 x 6 118, clamp 265 um² | 36 359 um² |

With the logic's die (11 109 um²) the blocks cover 47 468 um², and the floorplan's outline with
its 10 um gaps is 479 x 206 um. The next step is a drawn top of this floorplan with its LEF.

## baize_isrc

![baize_isrc](isrc_layout.png)

The charge source measures 62.87 x 49.16 um (3 091 um²), of which 16% is the gate area of its
devices (21% with the dummies), and its extracted wiring is 555 fF. The 62 current units (W = 1,
L = 4: the 21 base units, the five binary groups of 1 to 16 units, the two series units of the
half unit and the eight units of the reference branch) stand in an 8 x 8 array with a dummy
column at each end and a dummy row above and below, so every unit has a unit or a dummy on all
four sides. Each row is the point image of its partner about the array's centre, so each group,
the base units, the half unit and the reference branch share one centroid. The single unit of g0
shares the centre pair with a base unit, and the two units of the half unit sit on the other
diagonal of the centre. The two slots left over hold dummies at the ends of the middle rows.
Every unit is drawn once, so each keeps its own mismatch in the extracted netlist.

| row, bottom up | units (F base, 0 to 4 group, R reference branch, H half unit, D dummy) |
|---|---|
| 1, 8 | F 4 F 4 4 F 4 F |
| 2, 7 | 4 F 4 F F 4 F 4 |
| 3, 6 | 3 R 3 R R 3 R 3 |
| 4 | D F 2 H 0 1 2 F |
| 5 | F 2 1 F H 2 F D |

The units' gates are one poly column a slot, joined by a poly bar under the array, and form vpg.
The dummies' poly, the two inner dummies' included, is tied to vdd through the n-tap bars above
and below the array. Every unit's source is on vdd: it rises on local interconnect to one metal1
line over its row, which runs to a metal3 line at the array's left edge joined to both tap bars.
Each unit's drain rises to a metal2 line over its row, which runs to the array's right edge.
There each drain net has one metal3 bus line, which takes it down to the cascodes.

| band, top down | contents |
|---|---|
| 1 | n-tap and vdd bar, the upper dummy row |
| 2 | the unit array between its dummy columns, the vdd line left of it and the drain buses right of it |
| 3 | the lower dummy row, the vpg bar, the vdd bar and n-tap |
| 4 | left: the twelve steering pfets (W = 1, L = 0.15) in one strip, `vss t0 dg0 t0b sum t1b dg1 t1 vss`, and so on to the half unit, each group's drain between its switch to sum and its switch to the dump, their lines above and their gates contacted below; right: MPCR and the cascodes, the base group's in two strips sharing sum, each trim group's in a strip of its own with its drain between two fingers, their lines above and one vcas bar below |
| 5 | left: twelve metal1 tracks taking t0 to t4, half and their inverses to the steering gates, then the inverters, the two NAND gates and MEP1/MEP2 (hvt p row over n row); right: MPB and the nfet mirror (7 : 4 : 1, L = 8) in three strips with shared sources |
| 6 | left: MSR, MSE, MSD, the discharge nfets, the Kelvin switches and MEN1; every port along the bottom edge on metal2 |

The cascodes' lines run on metal2 to the buses at the right. Below them, the steered drains
(dg0 to dg4, dhalf) and sum run on metal1 from the steering strip across the channel to the
cascodes. vpg and vcas run down that channel between the steering strip and the cascodes, with a
grounded metal2 line between the channel and the logic, which also takes the dump line to vss.
The steering gates face the logic, the vcas bar faces the mirror, and sum and ibn run along the
bottom and up the right edge with grounded lines between them. The largest extracted capacitance
from any switched net (t0 to t4 and their inverses, half, halfb, chg, dis, sel, selb, en, enb, ge,
gr, nge, ngr) to vpg or vcas is 0.060 fF, from en to vcas at MEP2's gate (row isrc_bias_coupling,
at most 1 fF; `signoff sim signoff/baize.toml isrc_coupling`, 2026-12-25). The units' own drains
are not counted: ufix carries 4.5 fF to vpg and ug4 2.6 fF. A steered drain carries at most
0.14 fF to vpg and 0.66 fF to vcas (dhalf), and sum 0.55 fF to vpg. In the same netlist fref's
largest coupling to a switched net is 0.38 fF (dis, the discharge nfet's own gate), then 0.07 fF
to gr, and fel's is 0.10 fF (ge).

The source's rows in the channel's configuration, on the extracted block behind baize_bias, are
all met (`signoff sim signoff/baize.toml isrc_settle --corner X` for each corner, `isrc_dc`,
and `isrc_step --corner tt --samples 30`, 2026-12-25):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| isrc_settling (isrc_settle.err_pct, worst of four steps) | <= 0.1% | 0.00007 | 0.00023 | 0.00005 |
| isrc_dnl (isrc_dc.dnl_lsb) | <= 0.5 LSB | 0.0016 | 0.0021 | 0.0011 |
| isrc_half_unit (isrc_dc.half_lsb) | 0.4 to 0.6 LSB | 0.516 | 0.517 | 0.514 |
| trim_unit_spread (isrc_step.iu_na, sigma/mean of 30 samples) | <= 0.039 | 0.0321 | | |
| trim_step_mismatch (isrc_step.carry_lsb, mean +- 3 sigma of 30 samples) | +-1 LSB | -0.630 to +0.620 | | |

The step from 0 to 31 moves vpg by 0.34 mV at tt, because no source node floats when a group
turns off (`doc/failures/isrc-settling-source-decay.md`). Every unit flows at every code, so the
source draws 4.76 uA at tt (isrc_dc), above the block's 3.5 uA budget
(`doc/failures/isrc-trim-dump-current.md`).

## baize_cmp

![baize_cmp](cmp_layout.png)

The comparator measures 9.66 x 23.20 um (224 um²). Its analog part is mirror-symmetric about a
vertical axis, with the p side (inp's units, xp, op) on the left, and stands above the logic.

| band, top down | contents |
|---|---|
| 1 | the tail switch MT at the axis, the tail pfet MTL (L = 8) standing at the right edge |
| 2 | the input pair as a quad of W = 2 units, A (M1) B (M2) in the upper row and B A in the lower, each row between two vdd dummies of the same size |
| 3 | a vdd shield on metal1, then the latch pfets M3/M4 and the output inverters' pfets |
| 4 | the latch nfets M5/M6 and the resets MR1 to MR4 on one diffusion, `xp MR3 vss M5 op MR1 vss MR2 on M6 vss MR4 xn`, the inverters' nfets outside them |
| 5 | a grounded rail, then the strobe NAND, the SR latch and the output inverter in one n row and one hvt p row with seven metal1 tracks between them |

Read around the quad, the units follow ABBA, and the pair is common-centroid in both directions.
The four units share the tail at the axis, and their drains meet in the gap between the rows,
where xp crosses the axis on metal1 and xn over it on a metal2 bridge. Each latch pfet shares its
gate poly with the nfet below it, and a short poly stub takes each gate across to the other side's
drain. op, on, xp and xn never leave the analog part, and none of them reaches metal3. The input
lines below the quad run on past xn's metal2 drop, and vdd-tied metal2 lines on the right mirror
the inputs' risers on the left, so that xp's and xn's drops have the same neighbours. The strobe reaches the resets
through one poly bar under the latch nfets and the tail switch through a metal2 riser at the
right edge, with a grounded metal2 line between that riser and the block. vdd, inp, inn and vss
leave at the top edge and en, clk and out at the bottom edge, all on metal2.

Extracted wiring of the latch's nodes, from `signoff extract signoff/cmp.toml baize_cmp` of the
layout signed off below (2026-12-24):

| net | wiring | largest parts |
|---|---|---|
| op | 1.72 fF | vss 0.60, on 0.36, vdd 0.29, xp 0.21 fF |
| on | 1.71 fF | vss 0.64, op 0.36, vdd 0.23, xn 0.21 fF |
| xp | 2.26 fF | vdd 0.63, xn 0.46, inp 0.24, tail 0.23, inn 0.23 fF |
| xn | 2.25 fF | vdd 0.78, xp 0.46, inn 0.21, on 0.21, tail 0.20 fF |

op and xp together carry 3.6 fF (on and xn 3.5 fF), against 51.8 fF in the earlier row-and-channel
layout. The tail stays at 2 uA. Decision times of cmp_od (1 mV overdrive, the longest of three
rising and three falling decisions, from the strobe's edge to out at half supply) are from
`signoff sim signoff/baize.toml cmp_od` for the extracted layout and `signoff sim
signoff/cmp.toml cmp_od --schematic` for the schematic (both 2026-12-24):

| corner | schematic | extracted | row |
|---|---|---|---|
| tt | 14.9 ns | 17.8 ns | cmp_decision_time, at most 25 ns |
| ss_cold | 32.9 ns | 39.6 ns | cmp_decision_time_ss_cold, at most 50 ns |
| ff_hot | 8.3 ns | 10.2 ns | cmp_decision_time, at most 25 ns |

`signoff sim signoff/baize.toml cmp_tran cmp_offset --corner tt` on the extracted block
(2026-12-24) gives cmp_decides met and cmp_offset_mismatch from -19.4 to +22.2 mV (mean +1.4 mV,
sigma 6.9 mV over the 30 seeds, limit +-25 mV). The whole-channel benches hold the step under 0.5 ns for 100 ns after each strobe
edge, about two and a half times the slowest decision of a 1 mV input.

## baize_refz and baize_vth

![baize_refz](refz_layout.png) ![baize_vth](vth_layout.png)

Each is one row of res_high_po units (W = 0.35) between dummy units and substrate taps, with a
channel below and above, the metal4 spines right of the row and the MIM caps right of the
spines, so no wire crosses a top plate but its own.

baize_refz chains its four 34.46 um units in place through both channels. Its four 28.35 um MIM
units form a 2 x 2 array, with the bottom plates joined on metal3 and the top plates on metal4.

In baize_vth the seven lower units sit at slots 2, 7, 12, 17, 23, 28 and 33 of the 36, spread
evenly among the 29 upper units, so a gradient across the row moves both parts of the divider
alike (the two groups' centroids lie 0.09 of a unit pitch apart). The foot switch XMEN
(W = 8, L = 0.5, two fingers) sits at the right end of the row, and the 30 um decoupling MIM is
tabbed to the vth spine.

## baize_bias and baize_pwr

![baize_bias](bias_layout.png) ![baize_pwr](pwr_layout.png)

Both are drawn by `layout/strips.tcl`, which paints islands of shared diffusion in horizontal
strips. In each strip the sources and drains leave on local interconnect towards the channel on
one side and the gates on poly towards the channel on the other, so in a channel the tracks that
the strip below reaches lie under those of the strip above and no column meets another's pad.
Each terminal lands on a metal1 track of its net in that channel, and the tracks of a net in
different channels are joined by a metal2 riser at the strips' right end, where the ports are
labelled at the top edge. Every island has a substrate or well tap beside it, so no diffusion
lies more than 15 um from a tap.

baize_bias measures 85.9 x 39.7 um (3 432 um2, 275 fF of wiring, `signoff run
signoff/bias.toml`, 2026-12-25). Its schematic gained the
dummies that the drawing places: two nfets of the mirror's size on vss, two pfets of the
mirror's size on vdd and two sections of Rb on vss.

| strip, bottom up | contents |
|---|---|
| 1 | the nfet mirror as dummy and MSD, MN2 x 4 (drains pg, sources rs shared in pairs), MN1, MN2 x 4, dummy, each W = 16, L = 4; then the enable, injector and detector nfets |
| 2 | the pfet mirror (W = 4, L = 8): dummy, MPC1, MPC2, MP1 and MP2, MPO1, MPO2, dummy, on shared vdd sources, two devices to an island |
| 3 | the start-up pull-up MPU1 to MPU6 as three stacks of two (W = 0.42, L = 10), then the hvt enable pfets MIP and MEP |
| right | Rb as four res_high_po sections (L = 32.15) between two dummy sections, standing from channel 0 to channel 3 |

MN1 stands in the middle of the eight MN2 units, so the 1 : 8 pair shares its centre along the
row. In the pfet row MP1 and the diode MP2 stand in the middle, with the charge source's pair
left of them and the buffer's right, so each output pair lies one pair's width off the diode's
centre, on opposite sides.

baize_pwr measures 37.9 x 27.0 um (1 023 um2, 147 fF of wiring, `signoff run signoff/pwr.toml`,
2026-12-25). Its fourteen transistors
take one nfet and one pfet strip (the header M3, hvt, W = 4, at the right end), and the 22 um
decoupling MIM (vdd_d) stands over them with the 10 um delay MIM (a1) beside it. The bottom
plates reach vss through a metal2 line under the block's lower edge, and each top plate leaves
over its top edge by a metal4 tab onto its net's riser. The schematic's 60 fF estimate on iso_n
was the wire to the isolation cells, which is outside the block, and moved to the channel's
netlist.

## baize_mux

![baize_mux](mux_layout.png)

The eight slices stand in a row at a pitch of 16.2 um, each drawn by the same procedure, along
the buses that run under them at the row's lower edge. The replica in the channel is a second
instance of the same cell, so its force and sense wires carry the same load as the electrode
buses. Every schematic size is kept. Each 199 um resistor is drawn as six 33.165 um fingers in
series, which LVS merges, so in the extracted netlist it carries five more contact heads, about
4.8 kOhm (2.5%) more than the schematic's single device by the kit's model at tt.

| band, bottom up | contents |
|---|---|
| buses | kel on metal3 at the lower edge, a grounded metal3 line over the vss rail, fel over the vdd rail |
| gates | the transmission gates, n row `fel MFN e MKN kel` over p row `fel MFP e MKP kel` with their diffusion shared, the hold MH beside them, the inverter MIN and the hvt MIP at the slice's right, one well for every pfet |
| resistors | 18 fingers: RS (1 to 6), RG (7 to 12), RA (13 to 18), each a serpentine with both ends at the bottom; a grounded finger between neighbouring slices |
| caps | over the resistors: CS (gp) at the bottom, CG (gn) mirrored above it, CA (in) on top, their bottom plates joined into one grounded metal3 sheet over the whole row |

gp is held at a rail only through RS, so wiring from a node that moves while gp is held lifts it
past the rail, by about 5 mV for each fF from in and 10 mV for each fF from gn
(`doc/failures/mux-drawn-gate-drive-coupling.md`). gp therefore has no wire of its own: CS lies
at the bottom of the stack and reaches the p gates and RS's end by two short drops. The lanes of
gn and in pass CS behind its grounded edge, grounded metal4 lines run between the plates of CS
and CG and at each slice's right edge, and the select and gn cross inv on metal1 under grounded
metal2 patches. RS's gp end is the array's outer finger, and its inv end lies beside RG's gn end,
where coupling does no harm.

| port | layer | place |
|---|---|---|
| vdd, vss | metal1 | rails along the lower edge, labelled at the left end |
| fel, kel | metal3 | buses along the lower edge, labelled at the left end |
| s0..s7 | metal2 | lower edge, x = 11.345 + 16.2 k um |
| e0..e7 | metal2 | lower edge, x = 8.5 + 16.2 k um |

The drawn buses hold part of the wire load that the channel's netlist estimates for the buses
along the slices. Extracted, from `signoff extract signoff/mux.toml baize_mux` (2026-12-25):

| net | wiring in the cell | to vss | to vdd | to e0..e7 | to the gate drive (gn, inv, s, gp) | channel estimate |
|---|---|---|---|---|---|---|
| fel (and fref_i in the replica) | 32.3 fF | 20.0 fF | 3.2 fF | 4.7 fF | 3.9 fF | cw_fel, cw_frefi 250 fF |
| kel (and kref_i in the replica) | 29.3 fF | 22.1 fF | 0.9 fF | 3.8 fF | 1.9 fF | cw_kel, cw_krefi 250 fF |

fel and kel couple 0.46 fF to each other. Each electrode carries 1.8 fF inside the cell.

`signoff run signoff/mux.toml` (2026-12-25) ends SIGNOFF PASS: 6 118 um² (132.0 x 46.2 um),
707 fF of extracted wiring. Its row, mux_slice_ron (`benches/mux_alone.sp`), selects each slice
in turn and reads the force gate's largest resistance from 0 to 0.6 V: 1.845 kOhm at tt, 5.202
at ss_cold and 1.260 at ff_hot, at most 10, with all eight slices equal to four digits. The
schematic reads 5.362 kOhm at ss_cold in the same deck (`signoff sim signoff/mux.toml mux_alone
--schematic`). The schematic's devices carry nrd and nrs of 0.29 squares and the extracted ones
none; with them set to zero the schematic read 4.78 kOhm in a run of the same deck, not kept.

The channel's rows on the mux, from `signoff sim signoff/baize.toml mux_ron` and `stress --corner
ff_hot` and `--corner ss_cold` (2026-12-25), before with the mux and the clamp as schematics and
after with both extracted, the rest of the configuration unchanged:

| row | corner | before | after |
|---|---|---|---|
| mux_ron, at most 10 kOhm | tt / ss_cold / ff_hot | 2.005 / 5.362 / 1.418 kOhm | 1.845 / 5.202 / 1.260 kOhm |
| mux_open_high, at least 1 | tt / ss_cold / ff_hot | 1.5055 / 1.4074 / 1.4570 | 1.5023 / 1.4029 / 1.4572 |
| mux_stress, at most 1.98 V | ff_hot | 1.98010 V (min2, 11.0002 us) | 1.98125 V (min2, 11.0001 us) |
| mux_stress, at most 1.98 V | ss_cold | 1.98007 V (min1, 5.0201 us) | 1.98121 V (min2, 11.0001 us) |

mux_stress stays missed and out of reach (see the failure note). The benches keep their own
wire-load estimates of the buses (250 fF each), so the drawn part is counted twice there.

## baize_clamp

![baize_clamp](clamp_layout.png)

MCE and MCR (W = 2, L = 0.5) share their drain at the block's centre, MCR drawn as the mirror of
MCE, with both gates tied to the drain above the row and a well tap at each end. fel leaves at
the left edge and fref at the right on metal2, alike: 0.81 and 0.74 fF of wiring, 0.55 and 0.43
fF of it to vss, and fref's 0.07 fF to disg. RD's 199 um are twelve 16.585 um fingers in series
above the pair, both ends at the bottom, about 10.6 kOhm (5.4%) over the schematic's single
device in the extracted netlist by the kit's model at tt. CD (7 x 7 um) lies over RD's upper
half, its top plate dropped to disg and its bottom plate tied to vss along the left edge.

| port | layer | place |
|---|---|---|
| fel, dis | metal2 | left edge |
| fref, disg | metal2 | right edge |
| vdd | metal1 | right edge, on the taps' line across the block |
| vss | metal1 | rail along the lower edge |

The schematic's wire-load estimate (10 fF on disg) is removed. The wire from disg to the charge
source's two discharge gates lies between the blocks and belongs in the channel's netlist: for
about 100 um of minimum-width metal2 about 10 fF. Inside the cell disg carries 8.0 fF, most of it
CD's plate edge.

`signoff run signoff/clamp.toml` (2026-12-25) ends SIGNOFF PASS: 265 um² (10.1 x 25.2 um),
21 fF of extracted wiring. Its row, clamp_leak_fixed (`benches/clamp_alone.sp`), reads the larger
current of the two clamps from 0 to 0.6 V at 85 C against a fixed 0.7 uA, at most 0.1%:

| corner | 1.62 V | 1.98 V | level at 0.7 uA, 1.62 V | level at 6 uA, 1.98 V |
|---|---|---|---|---|
| tt | 0.0084% | 0.0012% | 1.004 V | 1.222 V |
| ss_cold | 0.0054% | 0.0007% | 1.018 V | 1.238 V |
| ff_hot | 0.0132% | 0.0020% | 0.990 V | 1.208 V |

The two clamps leak the same current at every point (0.092 nA at ff_hot and 1.62 V). In the
channel's configuration, clamp_leakage (`signoff sim signoff/baize.toml clamp_leak`, 2026-12-25)
reads 0.00443% of the smallest charge current at ff_hot and 1.62 V with the clamp extracted, the
same to three digits as on its schematic before, against at most 0.1%.

## Rows on each block alone

Each figure is from the configuration's own `signoff run` (2026-12-23, cmp.toml's 2026-12-24,
core.toml's, bias.toml's, pwr.toml's, mux.toml's and clamp.toml's 2026-12-25), on the extracted block.

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core.toml | sample_error (core_err.max_abs_mv) | <= 5 mV | 0.48 | 0.35 | 0.68 |
| isrc.toml | isrc_dnl (isrc_alone.dnl_lsb) | <= 0.5 LSB | 0.002 | 0.002 | 0.001 |
| cmp.toml | cmp_decides_1mv (cmp_od.ok), decisions of +-1 mV | 1 | 1 | 1 | 1 |
| refz.toml | refz_charge_err (refz_charge.err_pct), 5 us at 2.5 uA against the kit's devices | +-1% | -0.118 | -0.225 | -0.046 |
| vth.toml | vth_ratio (vth_settle.ratio_err_pct), vth/vdd against 7/36 | +-0.5% | +0.148 | +0.142 | +0.178 |
| vth.toml | vth_settling (vth_settle.t_settle_us), to 0.1% | <= 5 us | 1.84 | 2.23 | 1.49 |
| bias.toml | bias_outputs_alike (bias_alone.split_pct), the two outputs apart | <= 1% | 0.019 | 0.023 | 0.015 |
| pwr.toml | pwr_rail_dip (pwr_alone.dip_mv), 10 uA and one 100 fC edge | <= 100 mV | 73.8 | 75.1 | 84.8 |
| mux.toml | mux_slice_ron (mux_alone.ron_kohm), the selected force gate from 0 to 0.6 V, every slice | <= 10 kOhm | 1.845 | 5.202 | 1.260 |
| clamp.toml | clamp_leak_fixed (clamp_alone.leak_pct), either clamp from 0 to 0.6 V at 85 C against 0.7 uA, the worse supply | <= 0.1% | 0.0084 | 0.0054 | 0.0132 |

The isrc_alone bench feeds the drawn charge source from ideal PTAT currents in place of
baize_bias, which is not drawn, and loads it with the extracted core. It runs the code sweep of
isrc_dc (`benches/isrc_codes.inc`), which the channel's configuration runs behind the real bias.


## baize_core

![baize_core](core_layout.png)

The core measures 73.8 x 74.5 um (5 511 um²). The buffer is drawn as three rows at the bottom,
the hold cap Ch sits above its left part and the switch's row above its right part, beside Ch,
with the compensation cap Cc and the bootstrap cap Cb above the switch. The script paints every
transistor itself. Devices on one diffusion share their sources and drains, each source and drain
drops on local interconnect into a channel of metal1 tracks below its row, and each gate rises
into the channel above. A net on more than one track is joined by a metal2 spine. The script
orders each channel's tracks so that no two local interconnect stubs cross, and it stops if they
would.

### Floorplan

| region, bottom up | contents |
|---|---|
| buffer row 1 | MNe, Mx1, Mx3 and Mx4, the bias mirror Mn0/Mn1 on one diffusion, then one diffusion of 30 fingers (W = 5, L = 1): a dummy, the first-stage mirror M3/M4 as AABBBBAA, the output stage M5 as 20 fingers on the mirror's last source, a dummy; a p-tap body strip underneath |
| buffer row 2 | in an n-well at vdd: MPe/Mx2, and the pfet mirror on one diffusion, the diode unit Mp0 first, then output and tail units in drain-sharing pairs and a dummy; an n-tap body strip |
| buffer row 3 | in an n-well at vdd: the input pair as eight W = 10, L = 5 units on one diffusion between two dummies of the same size; an n-tap body strip; Rz outside the well at the right end |
| Ch | 35.2 um MIM above the buffer's left part; top plate vh, bottom plate vss |
| switch row | Msw at the left end beside Ch, the gate-drive logic, M4, Mb, Mdl, Mpd/Mprot, and Mchg/Mtop in an n-well on ctop |
| Cc and Cb | above the switch's row; Cc's top plate cz and bottom plate vout leave at the right edge, Cb's plates drop straight to their spines |

The gate-drive logic (the nand MN1/MN2/MP1/MP2, INV1 and INV2, the level shifter's M8/M6 and the six
delay inverters to sbdd) is drawn as in a standard cell: the nfets below, the pfets above, one
vertical poly for each gate, every output on a local interconnect strap across the 1.3 um gap
and every input on metal1 at one of two levels in the gap. Only smp, en, sbd, d2, sbdd, z and
the supplies leave it. The body strips keep every device within the kit's 15 um of a tap.

### Matching and shielding

The input pair XM1/XM2 (W = 40, L = 5) is drawn as eight units of W = 10 in the order ABBAABBA
(A = M1 on vout, B = M2 on vh), on one diffusion, so both halves share one centroid and each pair
of units shares a drain or the tail. A dummy of the same size stands at each end. The
first-stage mirror's eight W = 5 units follow AABBBBAA, again about one centroid, between a dummy
and the output stage's fingers of the same size.

The hold node's track is the top one of the channel above the pair, with a grounded shield
below it and nothing above it but Ch's grounded bottom plate, 2.5 um away. Its spine to the switch is 1 um long, and in the
channel under the switch vh is the bottom track, joined only by Msw's own stub, which no other
track crosses but grounded shields. A grounded shield track runs between any two tracks of the
switch's drive (smp, the logic's outputs, vg, ctop, cbot, z) and beside vh, and drive spines
keep three pitches apart. No wire runs over a MIM's top plate but its own.

Extracted couplings, from `signoff extract signoff/core.toml baize_core` (2026-12-25):

| net | wiring | largest parts |
|---|---|---|
| vh | 127.7 fF | vss 120.0 fF (about 109 fF of it Ch's own metal4 over metal3), vdd 3.2, the buffer's tail and o1 1.8 each, vout 0.5, vin 0.24 (Msw's terminals) fF |
| vh to the switch's drive | 0.02 fF | vg 0.019 fF, every other drive net under 0.005 fF |
| vg | 11.5 fF | vss 6.6, vdd 2.6, ctop 0.9 fF |
| successive delay stages (d1 to d2) | 0.09 fF | against 3 fF with the shielded channels of the earlier core |

### Ports

vdd, vss, en, ibn and vout leave at the bottom edge on metal2, smp and vin at the right edge on
metal3. vh is labelled on the metal4 tab from Ch down to its track, so benches probe it as
xcore.vh. The only substrate tie is vss, and every well is tied to its own net by taps.

### Results

`signoff run signoff/core.toml` (2026-12-25) ends SIGNOFF PASS: DRC in KLayout and Magic, LVS in
Magic and Netgen against the xschem netlists, capacitance extraction, the LEF, the row below and
the layout fault. The bench `benches/core_err.sp` drives the extracted core alone with an ideal
PTAT bias of 1.07 uA at 27 C and a 20 fF load in place of the comparator.

| figure | value |
|---|---|
| area | 5 511 um² (73.8 x 74.5 um), against 22 999 um² for the row-and-channel core |
| extracted wiring | 523 fF in all, against 1 529 fF |
| devices | 94 transistors (5 dummies), 3 MIM caps, 1 resistor |
| core_err, worst of 0.1 to 0.6 V | 0.48 mV (tt), 0.33 mV (ss_cold), 0.68 mV (ff_hot), at most 5 |

The core's rows of `signoff/baize.toml`, each from `signoff sim signoff/baize.toml BENCH` at the
row's corners (2026-12-25) with the extracted core and baize_bias as a schematic. The schematic
column is from `make schematic-record` (2026-12-23, before Mdl) but for stress (`--schematic`,
2026-12-25, with Mdl),
and the row-and-channel column from run H but for stress at ff_hot (`signoff sim` on that core,
2026-12-25).

| row (bench figure) | corner | schematic | row-and-channel core | compact core |
|---|---|---|---|---|
| sample_error (sample_err.max_abs_mv) | tt | 0.56 | 0.50 | 0.48 |
| | ss_cold | 0.46 | 0.34 | 0.33 |
| | ff_hot | 0.75 | 0.76 | 0.68 |
| droop (droop.droop_mv, 85 C) | tt | 0.003 | 0.029 | 0.023 |
| | ss_cold | 0.002 | 0.026 | 0.021 |
| | ff_hot | 0.006 | 0.034 | 0.027 |
| buffer_phase_margin (ota_ac.pm_deg) | tt / ss_cold / ff_hot | | 70.4 / 72.8 / 66.5 | 73.8 / 74.9 / 70.0 |
| buffer_gain_low (ota_ac.a0_db_mv100) | tt / ss_cold / ff_hot | | 57.2 / 59.0 / 52.7 | 57.2 / 59.0 / 52.7 |
| buffer_gain_low, ff_hot at 1.62 V | ff_hot | | 50.8 | 50.8 |
| buffer_gain_high (ota_ac.a0_db_mv600) | tt / ss_cold / ff_hot | | 68.4 / 69.8 / 68.1 | 68.4 / 69.8 / 68.1 |
| buffer_offset_mismatch (core_offset, 30 seeds, mean +- 3 sigma) | tt | | -10.1 to +9.1 | -8.4 to +8.5 (sigma 2.81) |
| pedestal_mismatch (core_offset, 30 seeds, mean +- 3 sigma) | tt | | -0.47 to -0.43 | -0.53 to -0.38 |
| sampler_stress (stress.vmax_v, 1.98 V) | ff_hot | 2.0269 | 2.0147 | 2.0491 |
| | ss_cold | 2.0393 | 2.0195 | 2.0544 |

Every row is met but sampler_stress, which stays open and out of reach. The figures are those of
the switch with the gate pull-down gated by d2 through Mdl. Before that change the compact core
read 2.0482 and 2.1607 V, the boosted node being left above vdd at the hold edge
(`doc/failures/core-compact-hold-edge-stress.md`), and the schematic 2.0341 and 2.0472 V. What
is left is the delay inverters' overshoot beyond the rails and vg kicked under vss as Mpd lets go
at the track edge. The charge source's own bench, which loads it
with the extracted core, gives the same isrc_dnl on the compact core (0.003, 0.004 and 0.009 LSB,
`signoff sim signoff/isrc.toml isrc_alone`, 2026-12-25). The whole-channel benches (decide, trip,
trip_drift, scan, model, carry, wake_faults, pd) were not rerun on the compact core.

### Layout fault

`tests/faults/core_pair_gate.patch` puts the gate of one input-pair unit (M2b) on vout in place
of vh in the script's row list, as if its stub were dropped on the wrong track. LVS catches it
in the same `signoff run` (a third pfet_01v8_lvt class, vout with an extra gate, the schematic's
xx2/tail and xx2/o1 unmatched).
