# baize-sampler

A self-calibrating impedance read-out channel in SKY130 (1.8 V devices, one 1.62 to 1.98 V
supply, 0 to 85 C) for a lab-on-chip cholera detector. From power-down it wakes, trims its
charge current against an on-chip 141 kOhm / 6.5 pF reference impedance, drives a constant
current into a microelectrode pair for 5 us, samples the electrode voltage with a bootstrapped
switch onto a MIM hold capacitor, buffers it, and a StrongARM comparator decides whether a
magnetic bead (a *Vibrio cholerae* stand-in) has raised the solution resistance from 50 kOhm
clean to 400 kOhm, with 5 to 8 pF of double-layer capacitance. The decision is due within
120 us of wake-up, and between readings the channel is powered down.

Everything between the impedance and the decision (switch pedestal, buffer and comparator
offset, the threshold's supply spread, the current's spread) is common to the calibration and
the measurement, so it cancels at the trip point. With the calibrated code held, the channel
reports a bead when Rsol is above the on-chip reference resistor, within the trip error in the
results below. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 vdd ──┬────────────────────────────────────────────────────────────┬── header/clamp ── vdd_d
 en ───┼──────────── baize_pwr: wake reset iso_n (always-on) ◄──────┤                │
 ┌─────┴─────┐ ib_chg ┌──────────────────┐  fref   ┌────────────┐   │   ┌────────────┴────────┐
 │ baize_bias├───────►│ baize_isrc:      ├────────►│ baize_refz │   │   │ baize_ctrl (SV):    │
 │ beta mult.│        │ cascoded PMOS,   ├─ elec ─►│ electrode  │   │   │ wake count, SAR     │
 │ + start-up│ ib_ota │ 5-bit trim + half│         └────────────┘   │   │ trim, decision      │
 └─────┬─────┘        └──────┬───────────┘ sense (Kelvin, selected)  │   └──┬───────────────┬──┘
       │                     ▼                                       │      │ kit cells     │ cmp
       │     ┌───────── baize_core ─────────┐  vbuf ┌────────────┐   │      ▼               │
       └────►│ baize_bsw (bootstrapped nfet)│──────►│ baize_cmp  ├───┼──► isolation ─► controls
             │ Ch 2.5 pF MIM, baize_ota     │       │ StrongARM  │   │   bead, valid, trim[4:0]
             └──────────────────────────────┘ vth ─►│ + SR latch │◄──┘ strobe (isolated)
                    baize_vth: res_high_po divider ─┘└────────────┘
```

| cell | what |
|---|---|
| baize_bias | beta-multiplier current reference (res_high_po) with a start-up branch, en-gated |
| baize_isrc | cascoded PMOS charge source, I = Iu (N0 + code + half/2), current steering, discharge, Kelvin sense switches |
| baize_refz | the reference impedance: 141 kOhm res_high_po in parallel with 6.5 pF cap_mim_m3_1 |
| baize_bsw | bootstrapped nfet sampling switch, protecting nfet in the gate pull-down, boost pfets' wells on the boosted node (stress: see the results) |
| baize_ota | two-stage Miller OTA with nulling resistor and pfet_01v8_lvt input pair: the hold buffer |
| baize_core | bsw + 2.5 pF hold capacitor + ota in unity gain, drawn in `layout/baize_core.tcl` |
| baize_cmp | StrongARM latch with pfet input pair and SR latch |
| baize_vth | res_high_po divider (7/36 of vdd, 0.35 V at 1.8 V), cut off in power-down |
| baize_pwr | always-on: header and clamp of the logic rail vdd_d, wake reset iso_n |
| baize_ctrl | SystemVerilog sequencer and 5-bit SAR trim search (rtl/) |

Leaf cells are xschem schematics (`xschem/`), the channel above them is hand-written SPICE
(`spice/baize_channel.spice`), the logic is `rtl/baize_ctrl.sv`, simulated inside the channel
through ngspice's d_cosim with Verilator, and as the kit's standard cells for power-down.

## Ports of `baize_channel`

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply |
| en | in | 1 = awake, its rising edge is wake-up; 0 = powered down (the clock may stop, the logic rail is clamped off) |
| clk | in | 2 MHz from the host |
| elec | inout | the electrode (sensor between elec and vss), forced and sensed on separate wires |
| cal_skip, ti0..ti4 | in | stored-code mode: at wake, load the code ti instead of calibrating (see below) |
| bead, valid, tr0..tr4 | out | the decision, its strobe, the trim code in use |

The sequence after en rises, with a 2 MHz clock:

| phase | length | what happens |
|---|---|---|
| wake reset | about 75 ns | iso_n rises once the logic rail is up, then two clock edges synchronise it |
| wake | 24 cycles (12 us) | the reference starts, the threshold and the buffer settle |
| calibration | 5 conversions (35 us) | the trim search on the reference impedance |
| decision | 1 conversion (7 us) | the electrode, with the half unit on |

valid rises about 55 us after en, or about 20 us after it in stored-code mode.

**Stored-code mode.** The threshold is 7/36 of the supply while the charge current hardly moves
with it, so the trip point moves with the supply and the temperature between calibration and
reading. A stored code may be used with cal_skip = 1 only while the supply is within 3% and the
temperature within 10 C of those at its calibration. Otherwise the host wakes with cal_skip = 0
and the channel calibrates, which takes about 35 us more. The bench `trip_drift` checks the
trip window at those limits at every corner (see the results).

## Results

Figures from the whole sign-off run of `.ci/run` on a clean clone (2026-12-23):
`signoff run signoff/baize.toml` for the channel and `signoff run signoff/core.toml` for the
drawn core. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff,
1.98 V, 85 C, res and cap low). Every bench that places baize_core simulates the core extracted
from its layout (Magic, capacitance only), with the other cells as schematics: the column
"from" says "extracted core" there. signoff labels such a row "met on the schematic" because the
cells around the core are not drawn. "Schematic" means xschem leaf cells with junction areas
and estimated wire loads, transistors throughout, with the logic in d_cosim (Verilator). Only the
row model_agreement uses the model (`doc/model.md`). "Flow" means the stock OpenROAD flow's own
reports of the routed logic. What is not met or not built is in `signoff/pending`.

| row | limit | figure (worst over the row's runs) | where | from | status |
|---|---|---|---|---|---|
| decide_typ: right decision, 50/400 kOhm at 5/8 pF | 1 | 1 (4 of 4) | tt | extracted core | met |
| decide: the same at every corner | 1 | 1 (12 of 12) | all | extracted core | met |
| wake_to_decision | <= 120 us | 54.75 us | all | extracted core | met |
| wake_to_decision_stretch | <= 60 us | 54.75 us | all | extracted core | met (stretch) |
| trip: Rtrip / Rref - 1 at 7 pF | +-10% | +2.15% (tt code 12 +2.15, ss_cold code 14 -1.37, ff_hot code 9 -0.20) | all | extracted core | met |
| trip_mismatch: 8 seeds | +-10% | +1.37% (-0.98 to +1.37, codes 11 to 15) | tt | extracted core | met |
| trip_mismatch_stretch | +-5% | +1.37% | tt | extracted core | met (stretch) |
| sample_error, 0.1 to 0.6 V | <= 5 mV | 0.76 mV (0.50 tt, 0.34 ss_cold) | ff_hot | extracted core | met |
| droop, 5 us at 85 C | <= 2 mV | 0.034 mV (0.029 tt, 0.026 ss_cold) | ff_hot | extracted core | met |
| powerdown_current at 85 C | <= 200 nA | 28.2 nA (15.6 tt, 20.7 ff_hot) | ss_cold | extracted core | met |
| active_power | <= 180 uW | 46.9 uW | tt | extracted core | met |
| buffer_phase_margin, 0.1 to 0.6 V | >= 60 deg | 66.6 deg (70.5 tt, 72.9 ss_cold) | ff_hot | extracted core | met |
| reference_startup (en edge, supply ramp, preset states) | <= 10 us | 4.64 us (4.05 tt, 3.60 ff_hot) | ss_cold | extracted core | met |
| model_agreement: trip at 5 and 8 pF, model against transistors | <= 5% | 0.19% (codes 12, 14, 9 alike in both; the transistors' bracket is 0.375%) | all | model, its parameters from the extracted core; transistors, extracted core | met |
| logic_bench_failures / cases | 0 / >= 32 | 0 / 55 | RTL and gates | RTL | met |
| logic_reset: unknown outputs | 0 | 0 | RTL and gates | RTL | met |
| logic_route_violations | 0 | 0 | flow | flow | met |
| logic_setup_slack, 5% derate | >= 0 ns | +17.77 ns (slow; +19.08 fast) | slow | flow | met |
| logic_hold_slack, 5% derate | >= 0 ns | +0.114 ns (fast; +0.889 slow) | fast | flow | met |
| logic_derate, early and late | >= 5% | 5% | flow | flow | met |

The project's own rows (design reviews, crossings and mismatch):

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| wake_faults_decide: supply ramp with en high, en glitch, shorted electrode | 1 | 1 (9 of 9) | all | extracted core | met |
| wake_faults_no_early_valid | 0 | 0 | all | extracted core | met |
| wake_random_state: bad seeds of 64, the flow's gate netlist from random flip-flop states | 0 | 0 (64 run) | Icarus | flow's netlist | met |
| pd_nets_at_rails: crossing controls powered down | <= 50 mV from a rail | 0.004 mV | all | extracted core | met |
| trip_flows_agree: stored-code and calibrated flows at 3% outside the trip's bracket | 1 | 1 (3 of 3) | all | extracted core | met |
| trip_range_slow_cold_high_supply (ss, 0 C, 1.98 V) | +-10% | +0.98% (code 19) | ss_cold | extracted core | met |
| trip_range_fast_hot_low_supply (ff, 85 C, 1.62 V) | +-10% | +1.37% (code 4) | ff_hot | extracted core | met |
| stored_code_* : a stored code read at supply +-3%, temperature +-10 C | 1 | 1 (12 of 12) | all | extracted core | met |
| buffer_gain_low: loop gain at 0.1 V | >= 50 dB | 52.7 dB (57.2 tt, 59.0 ss_cold) | ff_hot | extracted core | met |
| buffer_gain_high: loop gain at 0.6 V | >= 66 dB | 68.1 dB (68.4 tt, 69.8 ss_cold) | ff_hot | extracted core | met |
| buffer_gain_low_fast_hot_low_supply | >= 50 dB | 50.8 dB | ff, 85 C, 1.62 V | extracted core | met |
| sampler_stress: any device of the switch at 1.98 V | <= 1.98 V | 2.026 V (2.023 at ss_cold) | ff_hot | extracted core | unmet, out of reach after three recorded attempts, pending |
| cmp_decides (+-2 mV about vth) | 1 | 1 | all | schematic | met |
| isrc_half_unit | 0.4 to 0.6 LSB | 0.510 to 0.517 | all | extracted core on sense | met |
| isrc_dnl | <= 0.5 LSB | 0.017 | ff_hot | extracted core on sense | met |
| cmp_offset_mismatch, mean +- 3 sigma | +-25 mV | -19.3 to +21.1 mV | tt, 30 seeds | schematic | met |
| buffer_offset_mismatch at 0.35 V, mean +- 3 sigma | +-12.5 mV | -10.1 to +9.1 mV | tt, 30 seeds | extracted core | met |
| pedestal_mismatch at 0.35 V, mean +- 3 sigma | +-6 mV | -0.47 to -0.43 mV | tt, 30 seeds | extracted core | met |
| trim_unit_spread, sigma/mean | <= 3.9% | 3.35% | tt, 30 seeds | extracted core on sense | met |
| trim_step_mismatch at the 15-to-16 carry, mean +- 3 sigma | +-1 LSB | -0.63 to +0.64 LSB | tt, 30 seeds | extracted core on sense | met |

The limits of the mismatch rows are shares of the trim range's margin, derived in
`doc/corners.md` with the crossings and the trip with and without calibration. The review's
findings and their results are in `doc/design_review.rst`. Four planted faults are caught in
the same run: the bias's start-up device with its gate at vss (reference_startup), the charge
source's MSB group drawn with 15 units (isrc_dnl), the trim search keeping its bit on the
wrong comparator polarity (logic_bench_failures), all in `signoff/baize.toml`, and a gate of
the buffer's input pair on the wrong track in the layout (LVS, `signoff/core.toml`).

Offsets before and after calibration, from `make offsets` (outside CI, tt, the 8 seeds of
trip_mismatch, extracted core, 2026-12-23):

| trip error at 7 pF | mean | sigma | range |
|---|---|---|---|
| code 16 held, no calibration | -10.27% | 3.61% | -14.53 to -3.28% |
| calibrated | +0.00% | 0.91% | -1.09 to +1.41% |

The datasheet, `doc/datasheet.md`, gives the same figures per corner beside the model's and the
schematic's.

## The drawn core

baize_core is drawn by `layout/baize_core.tcl` with the kit's device generators and checked by
`signoff run signoff/core.toml`, which ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS
matched in Netgen against the schematic, capacitance extracted, the core's own sampled error
met at the three corners and the planted layout fault caught by LVS. The core is 164.2 x 140.1 um
(22 999 um²). Floorplan, matching, ports and figures are in `doc/core_layout.md`.

![baize_core, drawn layout](doc/core_layout.png)

The timeline of two wakes at tt, drawn by `tools/timeline.py` from two decide runs of the sign-off
run above (extracted core). `make demo` draws the same from runs of its own.

![timeline](doc/timeline.png)

## The logic's flow

baize_ctrl is taken through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform sky130hd) by `flow/config.mk`, with the constraints in
`flow/baize_ctrl.sdc`. `make flow` runs it from the RTL to the routed, filled layout in
`build/flow/`, on two cores in about 90 s (23 s of it in the detailed router). The router's
seed is fixed (OR_SEED = 1), and two runs gave the same routed database. The flow's own
`make lvs` is not used, because it fails as installed.

The flow times and repairs two corners of the gated rail, slow (ss_100C_1v60) and fast
(ff_n40C_1v95), with a hold repair margin of 0.1 ns. The fast Liberty nearest to the top of
the supply is at 1.95 V, 30 mV under the channel's 1.98 V.

| constraint | value | why |
|---|---|---|
| clk | 500 ns, 0.25 ns uncertainty | the host's 2 MHz clock |
| derate | 0.95 early, 1.05 late, every cell and net delay | the specification's 5% |
| cmp | arrives 5 to 200 ns after the edge | the comparator answers once the strobe (due 20 ns after the edge) has risen and its latch has regenerated, within 162 ns at ss_cold as drawn |
| cal_skip, trim_in | 0 to 250 ns | host inputs, held through the wake |
| rst_n | not timed | released at any phase of clk, and every flip-flop but the synchroniser's first holds its reset value through the release |
| outputs | settled 20 ns after the edge, 10 fF each | the isolation cells and the analog blocks act on them within the cycle |

The bench `flow` makes the flow if needed and reads its figures from the flow's own reports.
A report that is missing or cannot be parsed fails the bench with no figure.

| figure | read from |
|---|---|
| violations | the detailed router's count after its last iteration, plus the antenna checker's net and pin violations after it (`5_2_route.log`) |
| setup_slack_ns, hold_slack_ns | the worst path of each corner, reported at the end of the flow by `flow/corners.tcl` (`6_corners.rpt`), the worse corner |
| derate_pct | the constraints as the final report applied them (`6_applied.sdc`), the smaller of the early and late derates |
| logic_power_uw | the power section of `6_finish.rpt` at the worse corner, with the channel's activity set by `flow/activity.tcl` (cmp changes once a conversion, the host inputs hold) |

Results of the bench `flow` in the whole sign-off run of `.ci/run` on a clean clone (2026-12-23):

| figure | slow | fast |
|---|---|---|
| setup slack | +17.77 ns | +19.08 ns |
| hold slack | +0.889 ns | +0.114 ns |
| logic power (estimate) | 4.19 uW | 4.59 uW |

Routing ends with no DRC or antenna violation. The die is 86.0 x 86.0 um. It holds 285 cells
without fill in 1996 um² (26 flip-flops, 115 logic cells, 44 buffers added by the repairs, of
which 21 are hold delay cells, a clock tree of 3 buffers and an inverter, and 96 taps) on a
6794 um² core. The worst setup path is an output, so the slack is the 20 ns output budget
less about 2 ns. The logic's power is an estimate from the Liberty
tables at those activities, and is not part of the active_power row.

### Wake from random state

The bench `logic_wake` simulates the flow's gate netlist (`6_final.v`) in Icarus with the
kit's functional cell models, over 64 fixed seeds. Each seed loads every flip-flop with a
random value, picks the wake reset's length (60 to 120 ns), its phase against the clock,
cal_skip, trim_in and the comparator's answers, and then wakes as the channel does. Every
output must stay at its reset value from the wake reset to the first conversion, the first
conversion must start on the 26th clock edge after the release, and valid, bead and the code
must be right at the decision. The bench prints the seeds run and the bad seeds, and fails if
no seed ran. In the whole sign-off run of `.ci/run` (2026-12-23) it ran 64 seeds, none of
them bad. The tests in `tests/test_logic_wake.py` show that
the random start reaches the flip-flops: without the wake reset every seed is bad, and with one
flip-flop's reset removed 34 of the 64 are.

## Use

Tools the project needs: the `signoff` command (the project's sign-off, where only a last line
`SIGNOFF PASS` is signed off and `SIGNOFF OPEN` means that all that failed is on the pending
list), ngspice 45 with XSPICE d_cosim, xschem, Magic, Netgen, KLayout with its Python module,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
`flock`, Python 3 with pytest, NumPy and matplotlib, and the SKY130 kit under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make` | netlists, the logic's views, the logic's flow and the drawn core (`build/layout/baize_core.gds`) |
| `make test` | the project's own tests, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow/` (also part of `make`) |
| `make demo` | one wake each at tt for 50 and 400 kOhm, with the timeline drawn into `build/demo/timeline.png` |
| `make layout-png` | `doc/core_layout.png` from the drawn core |
| `make crossings` | each block's shortest bench at the four crossings, written into `doc/corners.md` (outside CI) |
| `make offsets` | the trip with and without calibration over 8 seeds, written into `doc/corners.md` (outside CI) |
| `make schematic-record` | the channel's main rows at the three corners with every cell as a schematic, into `build/records/schematic/` (outside CI; the schematic column of the datasheet) |
| `make model-sweep` | the model's trip against Cox from 3 to 12 pF at tt with transistor trips at 3, 5, 8 and 12 pF, written into `doc/model.md` and `doc/trip_vs_cox.png` (outside CI) |

`make test` is the test command, and `.ci/run` runs it on a clean clone. The list of what is
not met or not built yet is `signoff/pending`, and `make test` prints it.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | the SPICE levels above them and the logic's two views |
| `rtl/` | logic |
| `flow/` | the OpenROAD flow's configuration, constraints and its two report hooks |
| `layout/` | the Magic script that draws baize_core |
| `benches/` | decks, command benches and the records kept outside CI |
| `signoff/` | configurations (`baize.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | own tests, with `tests/cases/` for inputs the project writes and `tests/faults/` for planted faults |
| `model/` | the model of the trip (`baize.py`) |
| `tools/` | the records' writers and the plots |
| `doc/` | the datasheet (`datasheet.md`), the design review (`design_review.rst`), corners and mismatch (`corners.md`), the core's layout (`core_layout.md`), the model (`model.md`), CI time (`ci-time.md`) and failure notes (`failures/`) |
| `mk/` | build rules of the logic, the flow, the layout, the model and the records |
