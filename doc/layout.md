# Layout

Five blocks are drawn, each by one short Magic script in `layout/`: baize_core (the
bootstrapped switch, the 2.5 pF hold cap and the buffer), baize_isrc, baize_cmp, baize_refz and
baize_vth. Three of them use the kit's device generators and share `layout/rows.tcl`, which places
devices in rows left to right, drops each source and drain on metal1 into a channel of metal3
tracks below its row and each gate into the channel above, joins the tracks of a net by metal4
spines beside the rows, and labels the ports on metal4. Each script places its own devices and
draws its own wires. baize_cmp and baize_isrc are painted shape by shape instead, with diffusion
shared between devices, their inner nets on local interconnect, metal1 and metal2 (baize_isrc's
gathered sources and drains on metal3), and their ports on metal2 at their edges. `make layout` writes `build/layout/NAME.gds` and the LEF abstract `build/lef/NAME.lef`
(every pin on its own metal, every other shape under OBS) for each block, and `make layout-png`
draws `doc/NAME_layout.png` from the GDS (`tools/layout_png.py`, KLayout).

Each block is signed off alone by a configuration of kind analog (`signoff/core.toml`,
`isrc.toml`, `cmp.toml`, `refz.toml`, `vth.toml`): DRC in KLayout and Magic, LVS in Magic and
Netgen against the xschem netlist, capacitance extraction, the LEF, and one row on the block
alone at the three corners. In `signoff/baize.toml` every drawn block has its layout key, so
every bench of the channel simulates the five extracted blocks, with baize_bias and baize_pwr as
schematics. No drawn block keeps a wire-load estimate in its schematic.

| block | size | area | devices (dummies included) | wiring | picture |
|---|---|---|---|---|---|
| baize_core | 164.2 x 140.1 um | 22 999 um² | 94 transistors, 3 MIM caps, 1 resistor | 1 529 fF | `core_layout.png` |
| baize_isrc | 62.9 x 49.2 um | 3 091 um² | 193 transistors | 555 fF | `isrc_layout.png` |
| baize_cmp | 9.7 x 23.2 um | 224 um² | 38 transistors | 53 fF | `cmp_layout.png` |
| baize_refz | 79.7 x 62.5 um | 4 990 um² | 4 resistor units and 2 dummies, 4 MIM units | 305 fF | `refz_layout.png` |
| baize_vth | 88.7 x 62.9 um | 5 587 um² | 36 resistor units and 2 dummies, 1 transistor, 1 MIM | 192 fF | `vth_layout.png` |

Areas and wiring are the figures `CELL.area_um2` and `CELL.wiring_fF` of each block's own
`signoff run signoff/NAME.toml` (2026-12-23, baize_cmp's 2026-12-24, baize_isrc's 2026-12-25),
each ending SIGNOFF PASS.

Note that Magic counts the metal4 over metal3 overlap inside each MIM as wiring capacitance,
which the kit's MIM model already holds: about 71 fF for each 28.35 um unit. Of the 301 fF that
baize_refz's p carries to vss, about 283 fF is this overlap and about 18 fF is wire, and of the
99 fF on baize_vth's vth about 79 fF. The extra 4.6% on the reference's capacitance moves its
voltage after a 5 us charge by only 0.1%, because the reference is then within 0.5% of settled,
and it is common to calibration and decision only through the trip's small Cox term.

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

## Rows on each block alone

Each figure is from the configuration's own `signoff run` (2026-12-23, cmp.toml's 2026-12-24,
isrc.toml's 2026-12-25), on the extracted block.

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core.toml | sample_error (core_err.max_abs_mv) | <= 5 mV | 0.50 | 0.33 | 0.76 |
| isrc.toml | isrc_dnl (isrc_alone.dnl_lsb) | <= 0.5 LSB | 0.002 | 0.002 | 0.001 |
| cmp.toml | cmp_decides_1mv (cmp_od.ok), decisions of +-1 mV | 1 | 1 | 1 | 1 |
| refz.toml | refz_charge_err (refz_charge.err_pct), 5 us at 2.5 uA against the kit's devices | +-1% | -0.118 | -0.225 | -0.046 |
| vth.toml | vth_ratio (vth_settle.ratio_err_pct), vth/vdd against 7/36 | +-0.5% | +0.148 | +0.142 | +0.178 |
| vth.toml | vth_settling (vth_settle.t_settle_us), to 0.1% | <= 5 us | 1.84 | 2.23 | 1.49 |

The isrc_alone bench feeds the drawn charge source from ideal PTAT currents in place of
baize_bias, which is not drawn, and loads it with the extracted core. It runs the code sweep of
isrc_dc (`benches/isrc_codes.inc`), which the channel's configuration runs behind the real bias.

## baize_core

![baize_core](core_layout.png)

### Floorplan

The rows run left to right, bottom up, with a routing channel below each. The buffer takes
rows 1 and 2, the switch rows 3 and 4.

| row | contents |
|---|---|
| 1 | buffer nfets: enable pull-downs, bias mirror Mn0/Mn1, first-stage mirror M3/M4, output stage M5, zero resistor Rz |
| 2 | buffer pfets in one n-well at vdd: enable pfets, the pfet mirror, the input pair in its guard ring |
| 3 | switch nfets: Msw in its own guard ring at the left end, Mb, M4, Mprot, Mpd, M8, the level logic and delay chain |
| 4 | switch pfets: logic and delay chain in an n-well at vdd, Mtop and Mchg in a second n-well on ctop |

The bootstrap cap Cb sits left of the switch. Ch and the compensation cap Cc sit right of the
switch's rows, above the buffer, where no wire runs under them. Ch's top plate is the hold node
(vh), tied straight down to its track in the channel under the switch, and its bottom plate goes
to vss.

Each source and drain drops on metal1 into the channel below its row, and each gate rises into
the channel above. A channel holds one metal3 track for each net it carries. Nets that reach more
than one channel are joined by vertical metal4 spines: the switch's nets beside the switch's rows,
the buffer's beside the buffer's rows, and the shared nets at the right edge. The switch has
supply spines of its own, joined to the right-hand ones in the channel under it.

### Matching and shielding

The input pair XM1/XM2 (W = 40, L = 5) is drawn as eight units of W = 10 in the order
ABBAABBA, with a common centroid for both halves, a dummy at each end and an n-tap guard ring at
vdd. The first-stage mirror M3/M4 is eight units of W = 5 interleaved ABABABAB between dummies.
The pfet mirror's fifteen W = 2 units are interleaved about the diode unit Mp0 (tail and output
units in a symmetric order) between dummies. Msw has a p-tap guard ring at vss.

The hold node's track has only quiet tracks beside it, and vin runs at the far edge of the same
channel (`doc/failures/core-hold-node-coupling.md`). A grounded shield track runs between each
pair of successive stages of the switch's gate-drive chain and on both sides of z
(doc/failures/core-drive-chain-coupling.md).

### Ports

Ports are labelled on metal4 at the upper end of their spines, in the top cell. vh is labelled
on the metal4 tab from Ch down to its track, so benches can probe it as xcore.vh.

| port | direction | spine group |
|---|---|---|
| vdd | supply | shared (and the switch's own) |
| vss | ground | shared (and the switch's own) |
| en | input | shared (and the switch's own) |
| ibn | bias | buffer |
| smp | input | switch |
| vin | input | switch |
| vout | output | shared |

The only substrate tie is vss. The body strip under each row and the guard rings are tied to
their row's supply through taps.

### Results

`signoff run signoff/core.toml` ends SIGNOFF PASS. It checks DRC in KLayout and Magic, LVS in
Magic and Netgen against the xschem netlists, extraction (capacitance only), the row below and
the layout fault. The row's bench `benches/core_err.sp` drives the extracted core alone with an
ideal PTAT bias of 1.07 uA at 27 C and a 20 fF load in place of the comparator. The figures are
from the whole sign-off run of `.ci/run` on a clean clone (2026-12-23).

| figure | value |
|---|---|
| area | 22 999 um² (164.2 x 140.1 um) |
| extracted wiring capacitance | 1 529 fF in all (vh 159 fF, 131 fF of it to vss) |
| devices | 94 transistors (dummies included), 3 MIM caps, 1 resistor |
| core_err, worst of 0.1 to 0.6 V | 0.50 mV (tt), 0.33 mV (ss_cold), 0.76 mV (ff_hot), at most 5 |

The same extracted core inside the channel's benches, from `signoff run signoff/baize.toml` of
the same run (the bias, threshold divider and comparator as schematics). The schematic column
is from `make schematic-record` (2026-12-23), where the core's schematic has no wire-load
estimates, and for stress from the crossings' schematic runs before the core was drawn.

| bench | corner | schematic | extracted core |
|---|---|---|---|
| sample_err, max_abs_mv | tt | 0.56 | 0.50 |
| sample_err, max_abs_mv | ss_cold | 0.46 | 0.34 |
| sample_err, max_abs_mv | ff_hot | 0.75 | 0.76 |
| droop, droop_mv (85 C) | tt | 0.003 | 0.029 |
| droop, droop_mv (85 C) | ss_cold | 0.002 | 0.026 |
| droop, droop_mv (85 C) | ff_hot | 0.006 | 0.034 |
| stress, vmax_v (1.98 V) | ff_hot | 2.032 | 2.026 |
| stress, vmax_v (1.98 V) | ss_cold | | 2.023 |

Every bench that places the core ran on it in that run: decide, wake_faults, trip, trip_drift,
pd and model at the three corners, and the buffer's and pedestal's mismatch rows over 30 seeds at
tt. The buffer's offset spreads more on the drawn core (sigma 3.20 mV against 2.36 mV on the
schematic with the pair at L = 2, `doc/corners.md`).

The input pair was lengthened from L = 2 to L = 5 after the core was first drawn, to hold the
buffer's gain at 0.1 V at ff, 85 C and 1.62 V (doc/failures/ota-gain-low-supply-fast-hot.md). Its
row of the layout grew by 30 um, and the area from 18 796 um² to 22 999 um².

### Layout fault

`tests/faults/core_pair_gate.patch` moves the gate of one input-pair unit (M2b) from the hold
node's track to the output's, a slip in the row table. LVS catches it (a pfet_01v8_lvt the
schematic does not have, and xx2/tail and xx2/o1 unmatched).
