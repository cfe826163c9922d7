# baize-sampler

A self-calibrating impedance read-out channel in SKY130 (1.8 V devices, one 1.62 to 1.98 V
supply, 0 to 85 C) for a lab-on-chip cholera detector. From power-down it wakes, trims its
charge current against an on-chip 141 kOhm / 6.5 pF reference impedance, drives a constant
current into a microelectrode pair for 5 us, samples the electrode voltage with a bootstrapped
switch onto a MIM hold capacitor, buffers it, and a StrongARM comparator decides whether a
magnetic bead (a *Vibrio cholerae* stand-in) has raised the solution resistance: 50 kOhm clean,
400 kOhm with a bead, with 5 to 8 pF of double-layer capacitance. The decision is due within
120 us of wake-up; between readings the channel is powered down.

Everything between the impedance and the decision (switch pedestal, buffer and comparator
offset, the threshold's supply spread, the current's spread) is common to the calibration and
the measurement and cancels at the trip point: with the calibrated code held, the channel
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
| baize_core | bsw + 2.5 pF hold capacitor + ota in unity gain: the part to be drawn |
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

Timeline from en rising (2 MHz): the wake reset releases within about 75 ns, two clock edges
synchronise it, 24 cycles of wake (12 us: reference start-up, threshold and buffer settle),
five calibration conversions on the reference (35 us), one decision conversion on the electrode
(7 us): valid about 55 us after en. In stored-code mode: about 20 us.

**Stored-code mode.** The threshold is 7/36 of the supply while the charge current hardly moves
with it, so the trip point moves with the supply and the temperature between calibration and
reading. A stored code may be used with cal_skip = 1 only while the supply is within 3% and
the temperature within 10 C of those at its calibration; outside that, the host wakes with
cal_skip = 0 and the channel calibrates (about 35 us more). The bench `trip_drift` checks the
trip window at those limits (see the results).

## Results

Figures from the schematic: xschem leaf cells with junction areas and estimated wire loads,
transistors throughout, the logic in d_cosim (Verilator), from the whole sign-off run
`signoff run signoff/baize.toml` of `.ci/run` on a clean clone (2026-12-22). Corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 85 C, res and cap low). Nothing is drawn
yet; no figure is from an extracted layout or from the model. What is not met or not built is
in `signoff/pending`.

| row | limit | figure (worst over the row's runs) | where | status |
|---|---|---|---|---|
| decide_typ: right decision, 50/400 kOhm at 5/8 pF | 1 | 1 (4 of 4) | tt | met |
| decide: the same at every corner | 1 | 1 (12 of 12) | all | met |
| wake_to_decision | <= 120 us | 54.75 us | all | met |
| wake_to_decision_stretch | <= 60 us | 54.75 us | all | met (stretch) |
| trip: Rtrip / Rref - 1 at 7 pF | +-10% | -2.15% (-2.15 to +0.98) | ss_cold | met |
| trip_mismatch: 8 seeds | +-10% | +3.32% (-1.76 to +3.32) | tt | met |
| trip_mismatch_stretch | +-5% | +3.32% | tt | met (stretch) |
| sample_error, 0.1 to 0.6 V | <= 5 mV | 0.76 mV | ff_hot | met (schematic; the row binds extracted) |
| droop, 5 us at 85 C | <= 2 mV | 0.006 mV | ff_hot | met (schematic; the row binds extracted) |
| powerdown_current at 85 C (ff_hot at 1.98 V) | <= 200 nA | 27.8 nA (15.2 tt, 20.3 ff_hot) | ss_cold | met |
| active_power | <= 180 uW | 45.0 uW | tt | met |
| buffer_phase_margin, 0.1 to 0.6 V | >= 60 deg | 80.6 deg | ff_hot | met |
| reference_startup (en edge; 2 us supply ramp) | <= 10 us | 2.83 us | ss_cold | met |
| logic_bench_failures / cases | 0 / >= 32 | 0 / 55 | RTL and gates | met |
| logic_reset: unknown outputs | 0 | 0 | RTL and gates | met |
| model_agreement | <= 5% | not built | | pending |
| logic flow: violations, slack, derate | | not built | | pending |

The project's own rows (design reviews):

| row | limit | figure | where | status |
|---|---|---|---|---|
| wake_faults_decide: supply ramp with en high, en glitch, shorted electrode | 1 | 1 (9 of 9) | all | met |
| wake_faults_no_early_valid | 0 | 0 | all | met |
| pd_nets_at_rails: crossing controls powered down | <= 50 mV from a rail | 0.004 mV | all | met |
| sampler_stress: any device of the switch | <= 1.98 V | 2.032 V | ff_hot | unmet, pending |
| trip_range_slow_cold_high_supply (ss, 0 C, 1.98 V) | +-10% | -3.32% | | met |
| trip_range_fast_hot_low_supply (ff, 85 C, 1.62 V) | +-10% | +6.84% | | met |
| stored_code_* : a stored code read at supply +-3%, temperature +-10 C | 1 | 1 (4 of 4) | tt | met |
| cmp_decides (+-2 mV about vth) | 1 | 1 | all | met |
| isrc_half_unit | 0.4 to 0.6 LSB | 0.51 to 0.52 | all | met |
| isrc_dnl | <= 0.5 LSB | 0.016 | ff_hot | met |

The timeline of two wakes at tt (`make demo`, from the decide bench's runs, schematic):

![timeline](docs/timeline.png)

## Use

Tools the project needs: the `signoff` command (the project's sign-off; only a last line
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means what failed is all on the pending list),
ngspice 45 with XSPICE d_cosim, xschem, Verilator, Icarus Verilog, Yosys, Python 3 with pytest
and matplotlib, and the SKY130 kit under `$PDK_ROOT`.

Run the channel at typical: one wake each for a clean channel (50 kOhm) and a bead (400 kOhm),
printing the decisions and the wake-to-decision time, and drawing the timeline into
`build/demo/timeline.png`:

    make demo

Run the tests (the project's own tests, then `signoff run` on each configuration in
`signoff/`, then the pending list):

    make test

The list of what is not met or not built yet is `signoff/pending`; `make test` prints it.

## Repository

`xschem/` leaf schematics; `spice/` the SPICE levels above them and the logic's two views;
`rtl/` logic; `benches/` decks and command benches; `signoff/` configurations, the locked
limits and the pending list; `tests/` own tests (`tests/cases/` inputs the project writes,
`tests/faults/` planted faults); `docs/` review table, CI-time budget, failure notes; `mk/`
the logic's build rules. `make` builds everything into `build/`.
