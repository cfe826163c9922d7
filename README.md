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
 ┌─────┴─────┐ ib_chg ┌──────────────────┐ fref_i ┌─────────┐ ┌──────────┐ ┌─────┴─────────────┐
 │ baize_bias├───────►│ baize_isrc:      ├───────►│ replica ├►│baize_refz│ │ baize_ctrl (SV):  │
 │ beta mult.│        │ cascoded PMOS,   │  fel   ├─────────┤ └──────────┘ │ wake count, SAR   │
 │ + start-up│ ib_ota │ 5-bit trim + half├───────►│baize_mux├─► e0..e7     │ trim, electrodes  │
 └─────┬─────┘        └──────┬───────────┘ kel    └────▲────┘               └──┬─────────────┬──┘
       │                     ▼ sense (Kelvin)          └──── es0..es7 ◄────────┤ kit cells   │ cmp
       │     ┌───────── baize_core ─────────┐  vbuf ┌────────────┐            ▼             │
       └────►│ baize_bsw (bootstrapped nfet)│──────►│ baize_cmp  ├───────► isolation ─► controls
             │ Ch 2.5 pF MIM, baize_ota     │       │ StrongARM  │   bead0..7, valid, trim[4:0]
             └──────────────────────────────┘ vth ─►│ + SR latch │◄─── strobe (isolated)
                    baize_vth: res_high_po divider ─┘└────────────┘
```
| cell | what |
|---|---|
| baize_bias | beta-multiplier current reference (res_high_po) with a start-up branch, en-gated |
| baize_isrc | cascoded PMOS charge source, I = Iu (N0 + code + half/2), current steering, discharge, Kelvin sense switches |
| baize_clamp | compliance clamps on the charge source's two outputs (a pfet each, gate on vss, well on vdd) and the rc that slows the release of its discharge gates |
| baize_refz | the reference impedance: 141 kOhm res_high_po in parallel with 6.5 pF cap_mim_m3_1 |
| baize_mux | eight electrode slices (force and sense transmission gates, a hold nfet to vss) with slow rc gate drive; placed a second time, slice 0 held on, as the reference's replica |
| baize_bsw | bootstrapped nfet sampling switch, protecting nfet in the gate pull-down, boost pfets' wells on the boosted node (stress: see the results) |
| baize_ota | two-stage Miller OTA with nulling resistor and pfet_01v8_lvt input pair: the hold buffer |
| baize_core | bsw + 2.5 pF hold capacitor + ota in unity gain |
| baize_cmp | StrongARM latch with pfet input pair and SR latch |
| baize_vth | res_high_po divider (7/36 of vdd, 0.35 V at 1.8 V), cut off in power-down |
| baize_pwr | always-on: header and clamp of the logic rail vdd_d, wake reset iso_n |
| baize_ctrl | SystemVerilog sequencer, 5-bit SAR trim search and electrode counter (rtl/) |

Leaf cells are xschem schematics (`xschem/`), the channel above them is hand-written SPICE
(`spice/baize_channel.spice`), the logic is `rtl/baize_ctrl.sv`, simulated inside the channel
through ngspice's d_cosim with Verilator, and as the kit's standard cells for power-down.

## Ports of `baize_channel`

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply |
| en | in | 1 = awake, its rising edge is wake-up; 0 = powered down (the clock may stop, the logic rail is clamped off). Raise en only once vdd is within 1.62 to 1.98 V. A wake that begins on a rising supply calibrates below that range and keeps a wrong code, and tr0..tr4 then report it. |
| clk | in | 2 MHz from the host |
| e0..e7 | inout | the electrodes (sensor between ek and vss), each forced and sensed on separate wires through the mux; e0 is the electrode of single mode |
| scan | in | 0 = one decision, on e0; 1 = eight decisions, e0 to e7, after one calibration |
| cal_skip, ti0..ti4 | in | stored-code mode: at wake, load the code ti instead of calibrating (see below) |
| bead0..bead7 | out | one decision an electrode; in single mode only bead0 is driven and bead1..bead7 stay 0 |
| valid, tr0..tr4 | out | rises after the last decision of the wake; the trim code in use |

The sequence after en rises, with a 2 MHz clock:

| phase | length | what happens |
|---|---|---|
| wake reset | about 75 ns | iso_n rises once the logic rail is up, then two clock edges synchronise it |
| wake | 24 cycles (12 us) | the reference starts, the threshold and the buffer settle |
| calibration | 5 conversions (35 us) | the trim search on the reference impedance |
| decision | 1 conversion (7 us) | the electrode, with the half unit on |

valid rises about 55 us after en, or about 20 us after it in stored-code mode.

**Stored-code mode.** With cal_skip = 1, tr0..tr4 take ti0..ti4 on the first clock edge after the
wake reset (the first edge of the wake count, where cal_skip is read too) and hold them to the next
wake, so the charge source settles through the wake before its first charge. The threshold is 7/36
of the supply while the charge current hardly moves with it, so the trip point moves with the
supply and the temperature between calibration and reading. A stored code may be used with
cal_skip = 1 only while the supply is within 3% and the temperature within 10 C of those at its
calibration. Otherwise the host wakes with cal_skip = 0 and the channel calibrates, which takes
about 35 us more. A code kept by a wake that began before the supply was in range must not be
stored. The bench `trip_drift` checks the trip window at those limits at every corner
(see the results).

**Scan mode.** With scan = 1 the channel calibrates once and then decides on the eight
electrodes in turn, e0 first, each in a conversion of its own with the same code and the half
unit on. bead_k is latched at the end of electrode k's conversion, and valid rises after the
eighth, 103.75 us after en (68.75 us with cal_skip = 1). scan is read once a wake, at the end of
the wake count, so a change of scan takes effect at the next wake. The one-hot selects es0..es7
come from flip-flops and change on the clock edge that starts a discharge, so each electrode is
connected only while the charge source's discharge holds the buses at vss. Every electrode that
is not selected, and every electrode powered down, is held at vss by its slice's hold nfet.

The reference is reached through a second baize_mux with slice 0 held on, and its force and
sense wires are drawn beside the buses for their length, so the reference and the electrode see
the same gates and the same wire loads, and these cancel at the trip. A decision in scan mode
costs about a quarter of the energy of a single-mode wake (see the results).

## Results

Figures from run L, `.ci/run` on a clean clone (2026-12-25) on the commit that drew every
analog leaf compact: `signoff run signoff/baize.toml` ended SIGNOFF OPEN, with the two rows that
fail (sampler_stress and mux_stress, out of reach) and the listed miss in `signoff/pending`, and
the nine blocks' configurations in `signoff/` each ended SIGNOFF PASS; CI took 41.4 minutes, and
38.9 in run M on the same design with the same figures (`doc/ci-time.md`). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot
(ff, 1.98 V, 85 C, res and cap low). Every bench simulates every analog block extracted from its
layout (Magic, capacitance only) and the kit's cells extracted from the kit's own drawing, with
the logic in d_cosim (Verilator): the column "from" says "every cell extracted" there. The wires between
blocks carry the channel netlist's wire-load estimates, sized from the floorplan in
`doc/layout.md`. The rows model_agreement and model_trim_error use the model (`doc/model.md`).
"Flow" means the stock OpenROAD flow's own reports of the routed logic. What is not met or not
built is in `signoff/pending`.

| row | limit | figure (worst over the row's runs) | where | from | status |
|---|---|---|---|---|---|
| decide_typ: right decision, 50/400 kOhm at 5/8 pF | 1 | 1 (4 of 4) | tt | every cell extracted | met |
| decide: the same at every corner | 1 | 1 (12 of 12) | all | every cell extracted | met |
| wake_to_decision | <= 120 us | 54.75 us | all | every cell extracted | met |
| wake_to_decision_stretch | <= 60 us | 54.75 us | all | every cell extracted | met (stretch) |
| trip: Rtrip / Rref - 1 at 7 pF | +-10% | -2.20% (tt code 12 +1.25, ss_cold code 14 -2.20, ff_hot code 9 -0.74) | ss_cold | every cell extracted | met |
| trip_mismatch: 8 seeds | +-10% | +1.75% (-1.23 to +1.75, codes 11 to 14) | tt | every cell extracted | met |
| trip_mismatch_stretch | +-5% | +1.75% | tt | every cell extracted | met (stretch) |
| sample_error, 0.1 to 0.6 V | <= 5 mV | 0.68 mV (0.48 tt, 0.33 ss_cold) | ff_hot | every cell extracted | met |
| droop, 5 us at 85 C | <= 2 mV | 0.027 mV (0.023 tt, 0.021 ss_cold) | ff_hot | every cell extracted | met |
| powerdown_current at 85 C, settled | <= 200 nA | 19.0 nA (3.3 tt, 1.1 ss_cold) | ff_hot | every cell extracted | met |
| active_power: the transistors, without the logic's own supply | <= 180 uW | 50.0 uW; with the flow's estimate of the logic (at most 7.65 uW) about 58 uW (estimate) | tt | every cell extracted | met |
| buffer_phase_margin, 0.1 to 0.6 V | >= 60 deg | 70.0 deg (73.8 tt, 74.9 ss_cold) | ff_hot | every cell extracted | met |
| reference_startup (en edge, supply ramp, preset states) | <= 10 us | 4.96 us (4.27 tt, 3.78 ff_hot) | ss_cold | every cell extracted | met |
| model_agreement: trip at 5 and 8 pF, model against transistors | <= 5% | 3.24% at ss_cold, where the model calibrates to code 13 and the transistors to 14 (0.38% with the transistors' code); 0.25% at tt and ff_hot (the transistors' bracket is 0.50%) | ss_cold | model, its parameters from the extracted blocks; transistors, every cell extracted | met |
| logic_bench_failures / cases | 0 / >= 32 | 0 / 77 | RTL and gates | RTL | met |
| logic_reset: unknown outputs | 0 | 0 | RTL and gates | RTL | met |
| logic_route_violations | 0 | 0 | flow | flow | met |
| logic_setup_slack, 5% derate | >= 0 ns | +17.64 ns | slow | flow | met |
| logic_hold_slack, 5% derate | >= 0 ns | +0.105 ns | fast | flow | met |
| logic_derate, early and late | >= 5% | 5% | flow | flow | met |

The project's own rows (design reviews, crossings and mismatch):

| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| wake_faults_decide: a 10 us supply ramp with en high, en glitch, shorted electrode | 1 | 1 (9 of 9) | all | every cell extracted | met |
| wake_faults_no_early_valid | 0 | 0 | all | every cell extracted | met |
| wake_random_state: bad seeds of 64, the flow's gate netlist from random flip-flop states | 0 | 0 (64 run) | Icarus | flow's netlist | met |
| pd_settled: two successive 2 us averages of the power-down current | <= 10% | 0.21% (0.05 tt, 0.004 ff_hot) | ss_cold | every cell extracted | met |
| pd_nets_at_rails: crossing controls and the outputs powered down | <= 50 mV from a rail | 0.005 mV | all | every cell extracted | met |
| trip_flows_agree: stored-code and calibrated flows at 3% outside the trip's bracket | 1 | 1 (3 of 3) | all | every cell extracted | met |
| trip_flows_held_alike: held voltage, stored-code against calibrated flow | +-0.1% | +0.0101% (+0.0086 tt, +0.0048 ff_hot), the stored code loaded at the wake's start | ss_cold | every cell extracted | met |
| trip_range_slow_cold_high_supply (ss, 0 C, 1.98 V) | +-10% | +0.25% | ss_cold | every cell extracted | met |
| trip_range_fast_hot_low_supply (ff, 85 C, 1.62 V) | +-10% | +0.25% | ff_hot | every cell extracted | met |
| stored_code_* : a stored code read at supply +-3%, temperature +-10 C | 1 | 1 (12 of 12) | all | every cell extracted | met |
| model_trim_error: the model's largest trim error | <= 0.25 LSB | 0.0011 LSB (0.0008 tt, 0.0006 ff_hot) | ss_cold | model, its parameters from the extracted blocks | met |
| buffer_gain_low: loop gain at 0.1 V | >= 50 dB | 52.7 dB (57.2 tt, 59.0 ss_cold) | ff_hot | every cell extracted | met |
| buffer_gain_high: loop gain at 0.6 V | >= 66 dB | 68.1 dB (68.4 tt, 69.8 ss_cold) | ff_hot | every cell extracted | met |
| buffer_gain_low_fast_hot_low_supply | >= 50 dB | 50.8 dB | ff, 85 C, 1.62 V | every cell extracted | met |
| sampler_stress: any device of the switch at 1.98 V | <= 1.98 V | 2.0522 V (2.0507 at ff_hot), the open electrode stopped by the compliance clamp | ss_cold | every cell extracted | unmet, out of reach after the recorded attempts, pending |
| scan_decides: the scan pattern at 5 and 8 pF, eight right decisions | 1 | 1 (6 of 6) | all | every cell extracted | met |
| scan_wake_to_valid | <= 120 us | 103.75 us | all | every cell extracted | met |
| scan_energy_per_decision | <= 1.3 nJ | 0.94 nJ (0.64 tt, 0.46 ss_cold) | ff_hot | every cell extracted | met |
| scan_mismatch: the scan pattern at 8 pF, 8 seeds | 1 | 1 (8 of 8) | ss_cold | every cell extracted | met |
| scan_carry_over: e1's trip after an open e0 against e0's own | +-0.5% | -0.08% at ss_cold, 0.00% at ff_hot (bracket 0.1%) | ss_cold | every cell extracted | met |
| mux_ron: force gate, 0 to 0.6 V | <= 10 kOhm | 5.20 kOhm (1.85 tt, 1.26 ff_hot) | ss_cold | every cell extracted | met |
| mux_open_high: open 400 kOhm at code 31 over twice vth | >= 1 | 1.44 (1.54 tt, 1.46 ff_hot) | ss_cold | every cell extracted | met |
| mux_stress: any device of the mux at 1.98 V | <= 1.98 V | 1.9812 V at ff_hot and at ss_cold | ff_hot | every cell extracted | unmet, out of reach after three recorded attempts, pending |
| cmp_decides (+-2 mV about vth) | 1 | 1 | all | every cell extracted | met |
| cmp_decision_time at 1 mV overdrive, strobe to out | <= 25 ns (tt, ff_hot), <= 50 ns (ss_cold) | 39.6 ns at ss_cold (17.8 tt, 10.2 ff_hot) | all | extracted comparator | met |
| clamp_leakage: either clamp from 0 to 0.6 V, 85 C, 1.62 and 1.98 V | <= 0.1% of the smallest charge current | 0.0045% | ff_hot, 1.62 V | every cell extracted | met |
| isrc_half_unit | 0.4 to 0.6 LSB | 0.514 to 0.517 | all | every cell extracted | met |
| isrc_dnl | <= 0.5 LSB | 0.002 | ss_cold | every cell extracted | met |
| isrc_bias_coupling: largest switched net to vpg or vcas | <= 1 fF | 0.060 fF (en to vcas) | extraction | extracted charge source | met |
| isrc_settling: charge current 1 us after the largest code step | <= 0.1% | 0.00025% (0.00007 tt, 0.00005 ff_hot) | ss_cold | every cell extracted | met |
| cmp_offset_mismatch, mean +- 3 sigma | +-25 mV | -18.9 to +21.5 mV | tt, 30 seeds | every cell extracted | met |
| buffer_offset_mismatch at 0.35 V, mean +- 3 sigma | +-12.5 mV | -8.4 to +8.5 mV | tt, 30 seeds | every cell extracted | met |
| pedestal_mismatch at 0.35 V, mean +- 3 sigma | +-6 mV | -0.53 to -0.38 mV | tt, 30 seeds | every cell extracted | met |
| trim_unit_spread, sigma/mean | <= 3.9% | 2.43% | tt, 30 seeds | every cell extracted | met |
| trim_step_mismatch at the 15-to-16 carry, mean +- 3 sigma | +-1 LSB | -0.61 to +0.51 LSB | tt, 30 seeds | every cell extracted | met |

How each figure moved as the blocks were drawn is in the datasheet. The charge source now steers
each trim group at its cascode's drain, so it draws 4.76 uA at tt at every code against its
3.5 uA budget and the active power rose by 3 uW (`doc/failures/isrc-trim-dump-current.md`).

The limits of the mismatch rows are shares of the trim range's margin, derived in
`doc/corners.md` with the crossings and the trip with and without calibration. The review's
findings and their results are in `doc/design_review.rst`. The planted faults of
`signoff/baize.toml` are caught in the same run (4 of 4): the bias's start-up device with its
gate at vss in its schematic and its drawing (reference_startup, 1000 us: no start), the charge
source's MSB group with 15 units in its schematic and its layout (isrc_dnl 0.999 LSB, and the
model's trim error, model_trim_error, 0.500 LSB at ff_hot against 0.001 clean), and the trim search keeping its bit on the wrong comparator polarity
(logic_bench_failures). A gate of the buffer's input pair on the wrong track in the layout is
caught by LVS in `signoff/core.toml`.

Offsets before and after calibration, from `make offsets` (outside CI, tt, the 8 seeds of
trip_mismatch, extracted core, 2026-12-23):

| trip error at 7 pF | mean | sigma | range |
|---|---|---|---|
| code 16 held, no calibration | -10.27% | 3.61% | -14.53 to -3.28% |
| calibrated | +0.00% | 0.91% | -1.09 to +1.41% |

The datasheet, `doc/datasheet.md`, gives the same figures per corner beside the model's and the
schematic's.

## The drawn blocks

Every analog leaf is drawn, each by a short Magic script in `layout/`, and each is checked
alone by a configuration of its own that ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS
matched in Netgen against the schematic, capacitance extracted, its LEF abstract, and one row on
the block at the three corners. Every bench of the channel simulates every block extracted, the
kit's cells of the channel from the kit's own drawing, and the logic in d_cosim. The drawn
blocks cover 36 359 um² (74 117 um² for the five drawn before the compact redraw), and
`doc/floorplan.png` places them as a drawn top would. Floorplans, matching, ports and figures
are in `doc/layout.md`.

| block | configuration | area | row on the block alone |
|---|---|---|---|
| baize_core | `signoff/core.toml` | 5 511 um² | sampled error at most 5 mV, and the planted layout fault caught by LVS |
| baize_isrc | `signoff/isrc.toml` | 3 091 um² | step error over the 32 codes at most 0.5 LSB |
| baize_cmp | `signoff/cmp.toml` | 224 um² | right decisions of +-1 mV about 7/36 of the supply |
| baize_refz | `signoff/refz.toml` | 4 990 um² | voltage after 5 us at 2.5 uA within 1% of the kit's devices of its sizes |
| baize_vth | `signoff/vth.toml` | 5 587 um² | vth within 0.5% of 7/36 of the supply, settled to 0.1% within 5 us |
| baize_mux | `signoff/mux.toml` | 6 118 um² | the selected force gate of every slice at most 10 kOhm from 0 to 0.6 V |
| baize_clamp | `signoff/clamp.toml` | 265 um² | either clamp's leakage from 0 to 0.6 V at 85 C at most 0.1% of 0.7 uA |
| baize_bias | `signoff/bias.toml` | 3 432 um² | its two output currents apart by at most 1% |
| baize_pwr | `signoff/pwr.toml` | 1 023 um² | the logic's rail at most 100 mV under vdd at a clock edge |

![baize_core, drawn layout](doc/core_layout.png)

The timeline of two wakes at tt, drawn by `tools/timeline.py` from two decide runs of the sign-off
run above (extracted core). `make demo` draws the same from runs of its own.

![timeline](doc/timeline.png)

One scan wake at tt over the scan bench's pattern at 8 pF (50k, 400k, open, 50k, shorted, 400k,
50k, 400k), drawn by `tools/scan_timeline.py` from the scan run at tt and 8 pF of run F (five blocks
extracted, the mux from its schematic).

![scan timeline](doc/scan_timeline.png)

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
| cmp | arrives 5 to 120 ns after the edge | the comparator answers once the strobe (due 20 ns after the edge) has risen and its latch has regenerated, within 40 ns at ss_cold as drawn (1 mV), and every bench holds a decision within 100 ns |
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

Results of the bench `flow` in run H, with the stored code loaded at the wake's start (441 cells
in all; the counts below are from the run before the scan mode):

| figure | slow | fast |
|---|---|---|
| setup slack | +17.64 ns | +19.03 ns |
| hold slack | +0.889 ns | +0.105 ns |
| logic power (estimate) | 7.15 uW | 7.65 uW |

Routing ends with no DRC or antenna violation. The die is 86.0 x 86.0 um. It holds 285 cells
without fill in 1996 um² (26 flip-flops, 115 logic cells, 44 buffers added by the repairs, of
which 21 are hold delay cells, a clock tree of 3 buffers and an inverter, and 96 taps) on a
6794 um² core. The worst setup path is an output, so the slack is the 20 ns output budget
less about 2 ns. The logic's power is an estimate from the Liberty
tables at those activities, and is not part of the active_power row.

### Wake from random state

The bench `logic_wake` simulates the flow's gate netlist (`6_final.v`) in Icarus with the kit's
functional cell models, over 64 fixed seeds. Each seed loads every flip-flop with a random value,
picks the wake reset's length (60 to 120 ns), its phase against the clock, cal_skip, trim_in and
the comparator's answers, and then wakes as the channel does. Every output must stay at its reset
value from the wake reset to the first conversion, but for the code, which with cal_skip = 1 must
take trim_in on the third clock edge after the release (the first of the wake count) and hold it
while trim_in changes. The first conversion must start on the 26th clock edge after the release,
and valid, bead and the code must be right at the decision. The bench prints the seeds run and the
bad seeds, and fails if no seed ran. In the whole sign-off run of `.ci/run` (2026-12-23) it ran 64
seeds, none of them bad. The tests in `tests/test_logic_wake.py` show that the random start reaches
the flip-flops: without the wake reset every seed is bad, with one flip-flop's reset removed 34 of
the 64 are, and with the code's flip-flops following trim_in all 64 are.

## Use

Tools the project needs: the `signoff` command (the project's sign-off, where only a last line
`SIGNOFF PASS` is signed off and `SIGNOFF OPEN` means that all that failed is on the pending
list), ngspice 45 with XSPICE d_cosim, xschem, Magic, Netgen, KLayout with its Python module,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
`flock`, Python 3 with pytest, NumPy and matplotlib, and the SKY130 kit under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make` | netlists, the logic's views, the logic's flow and the drawn blocks (`build/layout/`, `build/lef/`) |
| `make test` | the project's own tests, `signoff run` on each configuration in `signoff/`, then the pending list |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow/` (also part of `make`) |
| `make demo` | one wake each at tt for 50 and 400 kOhm and one scan wake at tt and 8 pF, with their timelines drawn into `build/demo/timeline.png` and `build/demo/scan_timeline.png` |
| `make layout` | each drawn block into `build/layout/NAME.gds` and its LEF into `build/lef/NAME.lef` (also part of `make`) |
| `make layout-png` | `doc/NAME_layout.png` for each drawn block |
| `make floorplan` | `doc/floorplan.png`, the channel's blocks where a drawn top would place them |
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
| `layout/` | the Magic scripts of the drawn blocks and their shared procedures (`rows.tcl`, `strips.tcl`) |
| `benches/` | decks, command benches and the records kept outside CI |
| `signoff/` | configurations (`baize.toml` for the channel, `core.toml`, `isrc.toml`, `cmp.toml`, `refz.toml`, `vth.toml`, `bias.toml`, `pwr.toml`, `mux.toml` and `clamp.toml` for the drawn blocks), the locked limits and the pending list |
| `tests/` | own tests, with `tests/cases/` for inputs the project writes and `tests/faults/` for planted faults |
| `model/` | the model of the trip (`baize.py`) |
| `tools/` | the records' writers and the plots |
| `doc/` | the datasheet (`datasheet.md`), the design review (`design_review.rst`), corners and mismatch (`corners.md`), the drawn blocks (`layout.md`), the model (`model.md`), CI time (`ci-time.md`) and failure notes (`failures/`) |
| `mk/` | build rules of the logic, the flow, the layout, the model and the records |
