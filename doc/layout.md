# Layout

Seven blocks are drawn, each by one short Magic script in `layout/`: baize_core (the
bootstrapped switch, the 2.5 pF hold cap and the buffer), baize_isrc, baize_cmp, baize_refz,
baize_vth, baize_mux and baize_clamp. Four of them use the kit's device generators and share `layout/rows.tcl`, which places
devices in rows left to right, drops each source and drain on metal1 into a channel of metal3
tracks below its row and each gate into the channel above, joins the tracks of a net by metal4
spines beside the rows, and labels the ports on metal4. Each script places its own devices and
draws its own wires. baize_cmp, baize_mux and baize_clamp are painted shape by shape instead, with
diffusion shared between devices and their inner nets on local interconnect, metal1 and metal2;
the mux and the clamp place the kit's res_high_po and MIM drawings as subcells. `make layout` writes `build/layout/NAME.gds` and the LEF abstract `build/lef/NAME.lef`
(every pin on its own metal, every other shape under OBS) for each block, and `make layout-png`
draws `doc/NAME_layout.png` from the GDS (`tools/layout_png.py`, KLayout).

Each block is signed off alone by a configuration of kind analog (`signoff/core.toml`,
`isrc.toml`, `cmp.toml`, `refz.toml`, `vth.toml`, `mux.toml`, `clamp.toml`): DRC in KLayout and Magic, LVS in Magic and
Netgen against the xschem netlist, capacitance extraction, the LEF, and one row on the block
alone at the three corners. In `signoff/baize.toml` every drawn block has its layout key, so
every bench of the channel simulates the seven extracted blocks, with baize_bias and baize_pwr as
schematics. No drawn block keeps a wire-load estimate in its schematic.

| block | size | area | devices (dummies included) | wiring | picture |
|---|---|---|---|---|---|
| baize_core | 164.2 x 140.1 um | 22 999 um² | 94 transistors, 3 MIM caps, 1 resistor | 1 529 fF | `core_layout.png` |
| baize_isrc | 203.9 x 197.8 um | 40 317 um² | 196 transistors | 3 415 fF | `isrc_layout.png` |
| baize_cmp | 9.7 x 23.2 um | 224 um² | 38 transistors | 53 fF | `cmp_layout.png` |
| baize_refz | 79.7 x 62.5 um | 4 990 um² | 4 resistor units and 2 dummies, 4 MIM units | 305 fF | `refz_layout.png` |
| baize_vth | 88.7 x 62.9 um | 5 587 um² | 36 resistor units and 2 dummies, 1 transistor, 1 MIM | 192 fF | `vth_layout.png` |
| baize_mux | 132.0 x 46.2 um | 6 118 um² | 56 transistors, 144 resistor fingers and 9 grounded fingers, 24 MIM | 707 fF | `mux_layout.png` |
| baize_clamp | 10.1 x 25.2 um | 265 um² | 2 transistors, 12 resistor fingers, 1 MIM | 21 fF | `clamp_layout.png` |

Areas and wiring are the figures `CELL.area_um2` and `CELL.wiring_fF` of each block's own
`signoff run signoff/NAME.toml` (2026-12-23, baize_cmp's 2026-12-24, baize_mux's and
baize_clamp's 2026-12-25), each ending SIGNOFF PASS.

Note that Magic counts the metal4 over metal3 overlap inside each MIM as wiring capacitance,
which the kit's MIM model already holds: about 71 fF for each 28.35 um unit. Of the 301 fF that
baize_refz's p carries to vss, about 283 fF is this overlap and about 18 fF is wire, and of the
99 fF on baize_vth's vth about 79 fF. The extra 4.6% on the reference's capacitance moves its
voltage after a 5 us charge by only 0.1%, because the reference is then within 0.5% of settled,
and it is common to calibration and decision only through the trip's small Cox term.

## baize_isrc

![baize_isrc](isrc_layout.png)

The 62 current units (W = 1, L = 4: the 21 base units, the five binary groups of 1 to 16 units,
the two series units of the half unit and the eight units of the reference branch) stand in a
4 x 16 array with a dummy at each end of every row and a row of 18 dummies above and below, so
every unit has a unit or a dummy on all four sides. The array is point-symmetric about its
centre, so each group, the base units and the reference branch share one centroid. The two
exceptions are the single unit of g0, which shares the centre pair with a base unit, and the
half unit, whose two units sit either side of the centre. Every unit is drawn once, so each
keeps its own mismatch in the extracted netlist.

| row, bottom up | contents |
|---|---|
| 1 | the nfet mirror (7 : 4 : 1, L = 8) interleaved between dummies, the discharge nfets |
| 2 | the trim and control inverters' nfets, the Kelvin sense nfets at the left end |
| 3 | the Kelvin pfets, the inverters' hvt pfets in a well of their own, the group switches and the steering |
| 4 | the cascodes, one device for each group, in a row of their own under the array |
| 5 to 10 | the unit array with its dummy rows |

The sense wires (kref, kel, sense) run at the top edge of their channels between grounded
shields, away from the steering and trim gates. The wide L = 0.15 switches are drawn as
parallel devices of equal width, which LVS merges.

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
mux.toml's and clamp.toml's 2026-12-25), on the extracted block.

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core.toml | sample_error (core_err.max_abs_mv) | <= 5 mV | 0.50 | 0.33 | 0.76 |
| isrc.toml | isrc_dnl (isrc_alone.dnl_lsb) | <= 0.5 LSB | 0.003 | 0.004 | 0.009 |
| cmp.toml | cmp_decides_1mv (cmp_od.ok), decisions of +-1 mV | 1 | 1 | 1 | 1 |
| refz.toml | refz_charge_err (refz_charge.err_pct), 5 us at 2.5 uA against the kit's devices | +-1% | -0.118 | -0.225 | -0.046 |
| vth.toml | vth_ratio (vth_settle.ratio_err_pct), vth/vdd against 7/36 | +-0.5% | +0.148 | +0.142 | +0.178 |
| vth.toml | vth_settling (vth_settle.t_settle_us), to 0.1% | <= 5 us | 1.84 | 2.23 | 1.49 |
| mux.toml | mux_slice_ron (mux_alone.ron_kohm), the selected force gate from 0 to 0.6 V, every slice | <= 10 kOhm | 1.845 | 5.202 | 1.260 |
| clamp.toml | clamp_leak_fixed (clamp_alone.leak_pct), either clamp from 0 to 0.6 V at 85 C against 0.7 uA, the worse supply | <= 0.1% | 0.0084 | 0.0054 | 0.0132 |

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
