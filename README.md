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
results below.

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
row model_agreement uses the model. Its figures are not from the whole run above but from
`signoff sim signoff/baize.toml model --corner tt` (then ss_cold and ff_hot), one corner at a
time (`doc/model.md`). What is not met or not built is in `signoff/pending`.

| row | limit | figure (worst over the row's runs) | where | from | status |
|---|---|---|---|---|---|
| decide_typ: right decision, 50/400 kOhm at 5/8 pF | 1 | 1 (4 of 4) | tt | extracted core | met |
| decide: the same at every corner | 1 | 1 (12 of 12) | all | extracted core | met |
| wake_to_decision | <= 120 us | 54.75 us | all | extracted core | met |
| wake_to_decision_stretch | <= 60 us | 54.75 us | all | extracted core | met (stretch) |
| trip: Rtrip / Rref - 1 at 7 pF | +-10% | +1.76% (tt code 12 +1.76, ss_cold code 14 -1.76, ff_hot code 9 -0.20) | all | extracted core | met |
| trip_mismatch: 8 seeds | +-10% | +2.93% (+0.59 to +2.93, codes 11 to 14) | tt | extracted core | met |
| trip_mismatch_stretch | +-5% | +2.93% | tt | extracted core | met (stretch) |
| sample_error, 0.1 to 0.6 V | <= 5 mV | 0.80 mV (0.53 tt, 0.36 ss_cold) | ff_hot | extracted core | met |
| droop, 5 us at 85 C | <= 2 mV | 0.035 mV (0.031 tt, 0.027 ss_cold) | ff_hot | extracted core | met |
| powerdown_current at 85 C | <= 200 nA | 28.1 nA (15.5 tt, 20.6 ff_hot) | ss_cold | extracted core | met |
| active_power | <= 180 uW | 46.9 uW | tt | extracted core | met |
| buffer_phase_margin, 0.1 to 0.6 V | >= 60 deg | 75.2 deg (77.1 tt, 78.3 ss_cold) | ff_hot | extracted core | met |
| reference_startup (en edge, supply ramp, preset states) | <= 10 us | 4.64 us (4.05 tt, 3.60 ff_hot) | ss_cold | extracted core | met |
| logic_bench_failures / cases | 0 / >= 32 | 0 / 55 | RTL and gates | RTL | met |
| logic_reset: unknown outputs | 0 | 0 | RTL and gates | RTL | met |
| model_agreement: trip at 5 and 8 pF, model against transistors | <= 5% | 0.19% (codes 12, 14, 9 alike in both; the transistors' bracket is 0.375%) | all | model, its parameters from the extracted core; transistors, extracted core | met |
| logic flow: violations, slack, derate | | not built | | | pending |

The project's own rows (design reviews, crossings and mismatch):

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| wake_faults_decide: supply ramp with en high, en glitch, shorted electrode | 1 | 1 (9 of 9) | all | extracted core | met |
| wake_faults_no_early_valid | 0 | 0 | all | extracted core | met |
| pd_nets_at_rails: crossing controls powered down | <= 50 mV from a rail | 0.004 mV | all | extracted core | met |
| trip_flows_agree: stored-code and calibrated flows at 3% outside the trip's bracket | 1 | 1 (3 of 3) | all | extracted core | met |
| trip_range_slow_cold_high_supply (ss, 0 C, 1.98 V) | +-10% | +0.59% (code 19) | ss_cold | extracted core | met |
| trip_range_fast_hot_low_supply (ff, 85 C, 1.62 V) | +-10% | +0.98% (code 4) | ff_hot | extracted core | met |
| stored_code_* : a stored code read at supply +-3%, temperature +-10 C | 1 | 1 (12 of 12) | all | extracted core | met |
| buffer_gain_low: loop gain at 0.1 V | >= 50 dB | 51.2 dB (56.0 tt, 57.6 ss_cold) | ff_hot | extracted core | met |
| buffer_gain_high: loop gain at 0.6 V | >= 66 dB | 68.0 dB | tt | extracted core | met |
| buffer_gain_low_fast_hot_low_supply | >= 50 dB | 48.4 dB | ff, 85 C, 1.62 V | extracted core | unmet, pending |
| sampler_stress: any device of the switch at 1.98 V | <= 1.98 V | 2.026 V (2.023 at ss_cold) | ff_hot | extracted core | unmet, pending |
| cmp_decides (+-2 mV about vth) | 1 | 1 | all | schematic | met |
| isrc_half_unit | 0.4 to 0.6 LSB | 0.510 to 0.517 | all | extracted core on sense | met |
| isrc_dnl | <= 0.5 LSB | 0.017 | ff_hot | extracted core on sense | met |
| cmp_offset_mismatch, mean +- 3 sigma | +-25 mV | -19.3 to +21.1 mV | tt, 30 seeds | schematic | met |
| buffer_offset_mismatch at 0.35 V, mean +- 3 sigma | +-12.5 mV | -11.7 to +11.1 mV | tt, 30 seeds | extracted core | met |
| pedestal_mismatch at 0.35 V, mean +- 3 sigma | +-6 mV | -0.49 to -0.45 mV | tt, 30 seeds | extracted core | met |
| trim_unit_spread, sigma/mean | <= 3.9% | 3.35% | tt, 30 seeds | extracted core on sense | met |
| trim_step_mismatch at the 15-to-16 carry, mean +- 3 sigma | +-1 LSB | -0.63 to +0.64 LSB | tt, 30 seeds | extracted core on sense | met |

The limits of the mismatch rows are shares of the trim range's margin, derived in
`doc/corners.md` with the crossings and the trip with and without calibration. The review's
findings and their results are in `doc/design_review.rst`.

Offsets before and after calibration, from `make offsets` (outside CI, tt, the 8 seeds of
trip_mismatch, extracted core, 2026-12-23):

| trip error at 7 pF | mean | sigma | range |
|---|---|---|---|
| code 16 held, no calibration | -10.55% | 3.11% | -13.59 to -4.53% |
| calibrated | +1.41% | 0.77% | +0.47 to +2.97% |

## The drawn core

baize_core is drawn by `layout/baize_core.tcl` with the kit's device generators and checked by
`signoff run signoff/core.toml`, which ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS
matched in Netgen against the schematic, capacitance extracted, the core's own sampled error
met at the three corners and the planted layout fault caught by LVS. The core is 134.2 x 140.1 um
(18 796 um²). Floorplan, matching, ports and figures are in `doc/core_layout.md`.

![baize_core, drawn layout](doc/core_layout.png)

The timeline of two wakes at tt, drawn by `tools/timeline.py` from two decide runs of the sign-off
run above (extracted core). `make demo` draws the same from runs of its own.

![timeline](doc/timeline.png)

## Use

Tools the project needs: the `signoff` command (the project's sign-off, where only a last line
`SIGNOFF PASS` is signed off and `SIGNOFF OPEN` means that all that failed is on the pending
list), ngspice 45 with XSPICE d_cosim, xschem, Magic, Netgen, KLayout with its Python module,
Verilator, Icarus Verilog, Yosys, Python 3 with pytest, NumPy and matplotlib, and the SKY130 kit
under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make` | netlists, the logic's views and the drawn core (`build/layout/baize_core.gds`) |
| `make test` | the project's own tests, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make demo` | one wake each at tt for 50 and 400 kOhm, with the timeline drawn into `build/demo/timeline.png` |
| `make layout-png` | `doc/core_layout.png` from the drawn core |
| `make crossings` | each block's shortest bench at the four crossings, written into `doc/corners.md` (outside CI) |
| `make offsets` | the trip with and without calibration over 8 seeds, written into `doc/corners.md` (outside CI) |
| `make model-sweep` | the model's trip against Cox from 3 to 12 pF at tt with transistor trips at 3, 5, 8 and 12 pF, written into `doc/model.md` and `doc/trip_vs_cox.png` (outside CI) |

`make test` is the test command, and `.ci/run` runs it on a clean clone. The list of what is
not met or not built yet is `signoff/pending`, and `make test` prints it.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | the SPICE levels above them and the logic's two views |
| `rtl/` | logic |
| `layout/` | the Magic script that draws baize_core |
| `benches/` | decks, command benches and the records kept outside CI |
| `signoff/` | configurations (`baize.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | own tests, with `tests/cases/` for inputs the project writes and `tests/faults/` for planted faults |
| `model/` | the model of the trip (`baize.py`) |
| `tools/` | the records' writers and the plots |
| `doc/` | the design review (`design_review.rst`), corners and mismatch (`corners.md`), the core's layout (`core_layout.md`), the model (`model.md`), CI time (`ci-time.md`) and failure notes (`failures/`) |
| `mk/` | build rules of the logic, the layout and the records |
