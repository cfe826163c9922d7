# baize_core layout

baize_core (the bootstrapped switch baize_bsw, the 2.5 pF hold cap Ch and the unity-gain buffer
baize_ota) is drawn by one Magic script, `layout/baize_core.tcl`. Every transistor, resistor and
cap is a cell from the kit's device generators, placed by hand in four rows, and every wire is an
explicit rectangle. `make layout` writes the .mag cells and `build/layout/baize_core.gds`, and
`make layout-png` draws `doc/core_layout.png` from that GDS (`tools/layout_png.py`, KLayout).

![baize_core, drawn layout](core_layout.png)

## Floorplan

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

## Matching and shielding

The input pair XM1/XM2 (W = 40, L = 5) is drawn as eight units of W = 10 in the order
ABBAABBA, with a common centroid for both halves, a dummy at each end and an n-tap guard ring at
vdd. The first-stage mirror M3/M4 is eight units of W = 5 interleaved ABABABAB between dummies.
The pfet mirror's fifteen W = 2 units are interleaved about the diode unit Mp0 (tail and output
units in a symmetric order) between dummies. Msw has a p-tap guard ring at vss.

The hold node's track has only quiet tracks beside it, and vin runs at the far edge of the same
channel (doc/failures/core-hold-node-coupling.md). A grounded shield track runs between each
pair of successive stages of the switch's gate-drive chain and on both sides of z
(doc/failures/core-drive-chain-coupling.md).

## Ports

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

## Results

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

## Layout fault

`tests/faults/core_pair_gate.patch` moves the gate of one input-pair unit (M2b) from the hold
node's track to the output's, a slip in the row table. LVS catches it (a pfet_01v8_lvt the
schematic does not have, and xx2/tail and xx2/o1 unmatched).
