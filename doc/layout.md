# Layout

Five blocks are drawn, each by one short Magic script in `layout/`: baize_core (the
bootstrapped switch, the 2.5 pF hold cap and the buffer), baize_isrc, baize_cmp, baize_refz and
baize_vth. Three of them (baize_isrc, baize_refz, baize_vth) use the kit's device generators and
share `layout/rows.tcl`, which places devices in rows left to right, drops each source and drain
on metal1 into a channel of metal3 tracks below its row and each gate into the channel above,
joins the tracks of a net by metal4 spines beside the rows, and labels the ports on metal4. Each
script places its own devices and draws its own wires. baize_cmp and baize_core are painted shape
by shape instead, with diffusion shared between devices, their inner nets on local interconnect,
metal1 and metal2, and their ports on metal2 or metal3 at their
edges. `make layout` writes `build/layout/NAME.gds` and the LEF abstract `build/lef/NAME.lef`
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
| baize_core | 73.8 x 74.5 um | 5 511 um² | 94 transistors, 3 MIM caps, 1 resistor | 523 fF | `core_layout.png` |
| baize_isrc | 203.9 x 197.8 um | 40 317 um² | 196 transistors | 3 415 fF | `isrc_layout.png` |
| baize_cmp | 9.7 x 23.2 um | 224 um² | 38 transistors | 53 fF | `cmp_layout.png` |
| baize_refz | 79.7 x 62.5 um | 4 990 um² | 4 resistor units and 2 dummies, 4 MIM units | 305 fF | `refz_layout.png` |
| baize_vth | 88.7 x 62.9 um | 5 587 um² | 36 resistor units and 2 dummies, 1 transistor, 1 MIM | 192 fF | `vth_layout.png` |

Areas and wiring are the figures `CELL.area_um2` and `CELL.wiring_fF` of each block's own
`signoff run signoff/NAME.toml` (2026-12-23, baize_cmp's 2026-12-24, baize_core's 2026-12-25),
each ending SIGNOFF PASS.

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

baize_bias measures 85.9 x 39.7 um (3 432 um2, 275 fF of wiring). Its schematic gained the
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

baize_pwr measures 37.9 x 27.0 um (1 023 um2, 147 fF of wiring). Its fourteen transistors
take one nfet and one pfet strip (the header M3, hvt, W = 4, at the right end), and the 22 um
decoupling MIM (vdd_d) stands over them with the 10 um delay MIM (a1) beside it. The bottom
plates reach vss through a metal2 line under the block's lower edge, and each top plate leaves
over its top edge by a metal4 tab onto its net's riser. The schematic's 60 fF estimate on iso_n
was the wire to the isolation cells, which is outside the block, and moved to the channel's
netlist.

## Rows on each block alone

Each figure is from the configuration's own `signoff run` (2026-12-23, cmp.toml's 2026-12-24,
core.toml's, bias.toml's and pwr.toml's 2026-12-25), on the extracted block.

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| core.toml | sample_error (core_err.max_abs_mv) | <= 5 mV | 0.48 | 0.35 | 0.68 |
| isrc.toml | isrc_dnl (isrc_alone.dnl_lsb) | <= 0.5 LSB | 0.003 | 0.004 | 0.009 |
| cmp.toml | cmp_decides_1mv (cmp_od.ok), decisions of +-1 mV | 1 | 1 | 1 | 1 |
| refz.toml | refz_charge_err (refz_charge.err_pct), 5 us at 2.5 uA against the kit's devices | +-1% | -0.118 | -0.225 | -0.046 |
| vth.toml | vth_ratio (vth_settle.ratio_err_pct), vth/vdd against 7/36 | +-0.5% | +0.148 | +0.142 | +0.178 |
| vth.toml | vth_settling (vth_settle.t_settle_us), to 0.1% | <= 5 us | 1.84 | 2.23 | 1.49 |
| bias.toml | bias_outputs_alike (bias_alone.split_pct), the two outputs apart | <= 1% | 0.019 | 0.023 | 0.015 |
| pwr.toml | pwr_rail_dip (pwr_alone.dip_mv), 10 uA and one 100 fC edge | <= 100 mV | 73.8 | 75.1 | 84.8 |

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
