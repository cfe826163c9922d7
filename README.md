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
reports a bead exactly when Rsol is above the on-chip reference resistor.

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
| baize_bsw | bootstrapped nfet sampling switch, stress-safe to the charge source's limit |
| baize_ota | two-stage Miller OTA with nulling resistor and pfet_01v8_lvt input pair: the hold buffer |
| baize_core | bsw + 2.5 pF hold capacitor + ota in unity gain: the part to be drawn |
| baize_cmp | StrongARM latch with pfet input pair and SR latch |
| baize_vth | res_high_po divider (7/36 of vdd, 0.35 V at 1.8 V), cut off in power-down |
| baize_pwr | always-on: header and clamp of the logic rail vdd_d, wake reset iso_n |
| baize_ctrl | SystemVerilog sequencer and 5-bit SAR trim search (rtl/) |

Leaf cells are xschem schematics (`xschem/`), the channel above them is hand-written SPICE
(`spice/baize_channel.spice`), the logic is `rtl/baize_ctrl.sv`, simulated inside the channel
through ngspice's d_cosim with Verilator, and as the kit's standard cells for power-down.

## Results

RESULTS_TABLE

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
