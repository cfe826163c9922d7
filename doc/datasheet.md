# baize-sampler datasheet

baize-sampler is a self-calibrating impedance read-out channel for SKY130 (sky130A, 1.8 V
devices). It reads one microelectrode pair of a lab-on-chip cholera detector and reports
whether a magnetic bead, standing in for a *Vibrio cholerae* cell, has raised the solution
resistance between the electrodes from 50 kOhm to 400 kOhm. From power-down it starts its
own bias, trims its charge current against an on-chip 141 kOhm / 6.5 pF reference impedance,
drives that current into the electrode for 5 us, samples the electrode voltage with a
bootstrapped switch, buffers it and compares it with a fraction of the supply. The decision is
valid about 55 us after wake-up, and the channel draws a few tens of nA powered down.

Because the reference and the electrode pass through the same charge source, switch, buffer and
comparator, their offsets cancel at the trip point. With the calibrated code held, the channel
reports a bead when the electrode's resistance is above the reference resistor's, whatever the
corner.

| figure | value |
|---|---|
| process | SKY130 (sky130A), 1.8 V devices, MIM (cap_mim_m3_1), res_high_po |
| supply | one, 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| clock | 2 MHz from the host |
| sensor | Rsol 50 kOhm (clean) or 400 kOhm (bead), parallel to Cox of 5 to 8 pF |
| wake to decision | 54.75 us at every corner (limit 120 us) |
| trip | within 2.2% of the reference resistor at 7 pF, calibrated (-2.20% at ss_cold, the worst corner; limit 10%) |
| active power | 50.0 uW at tt without the logic's own supply, which the simulation does not draw; with the flow's estimate of the logic (7.2 to 7.7 uW, run H) about 58 uW (estimate) |
| power-down current | at most 19.0 nA at 85 C (limit 200 nA) |
| drawn blocks | every analog leaf, 36 359 um² in all (`doc/layout.md`) |

The figures above are from run L, the sign-off run with every analog block extracted from its
layout (the runs are listed at the end of this page).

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

The charge source gives I = Iu (N0 + code + half/2) with Iu about 76 nA and N0 = 21 at tt, so
the 32 codes span 1.6 to 4.0 uA. The half unit is on only in the decision, so the kept code
rounds rather than truncates. The threshold vth is 7/36 of the supply (0.35 V at 1.8 V). The
logic runs on a gated rail behind a header, and every control that crosses from it passes an
isolation gate that holds the analog blocks in their safe state while the rail is off.

## Pins

| pin | type | direction | range | description |
|---|---|---|---|---|
| vdd | power | inout | 1.62 to 1.98 V | the only supply |
| vss | ground | inout | 0 V | |
| en | digital | input | 0 or vdd | 1 = awake; its rising edge is wake-up. 0 = powered down, clock may stop. Raise en only once vdd is within 1.62 to 1.98 V. A wake that begins on a rising supply calibrates below that range and keeps a wrong code, and tr0..tr4 then report it. |
| clk | digital | input | 0 or vdd, 2 MHz | conversion clock from the host |
| e0..e7 | analog | inout | 0 to vdd | electrodes, each forced and sensed on separate wires through the mux; the sensor lies between ek and vss. e0 is the electrode of single mode. An electrode not selected, or powered down, is held at vss |
| scan | digital | input | 0 or vdd | 0 = one decision, on e0; 1 = eight decisions, e0 to e7, after one calibration. Read once a wake |
| cal_skip | digital | input | 0 or vdd | 1 = load ti0..ti4 at wake instead of calibrating (stored-code mode) |
| ti0..ti4 | digital | input | 0 or vdd | stored trim code, ti0 the least significant bit |
| bead0..bead7 | digital | output | 0 or vdd | 1 = electrode k's resistance is above the trip. In single mode only bead0 is driven, and bead1..bead7 stay 0 |
| valid | digital | output | 0 or vdd | rises when the last decision of the wake is valid, and stays high until en falls |
| tr0..tr4 | digital | output | 0 or vdd | trim code in use, to be stored by the host |

Inputs must be held through a wake. The outputs are driven from the gated rail through the
isolation cells, and read 0 while the channel is powered down.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 85 | C |
| clock frequency | | 2 | | MHz |
| solution resistance Rsol | 50 | | 400 | kOhm |
| electrode capacitance Cox | 5 | | 8 | pF |

The three sign-off corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Operation

After en rises the channel runs a fixed sequence on the host's clock.

| phase | length | what happens |
|---|---|---|
| wake reset | about 75 ns | iso_n rises once the logic rail is up, then two clock edges release the logic |
| wake | 24 cycles (12 us) | the bias starts, the threshold and the buffer settle |
| calibration | 5 conversions (35 us) | the trim search on the reference impedance, most significant bit first |
| decision | 1 conversion (7 us) | the electrode, with the half unit on; then bead and valid |

A conversion takes 14 cycles: discharge for 2 (the hold capacitor is cleared too), charge and
track for 10 (5 us), hold and buffer settling for 1 and the strobe for 1. A trial keeps its
bit while the buffered sample is below vth. The sampling switch opens on the clock edge that
ends the charge, ahead of the current steering. The discharge lets go of the charge source's
outputs over about 20 ns, through an rc beside the compliance clamps.

An open electrode stops at the compliance clamp, about 1.06 to 1.34 V over the corners, well
above twice vth, so it reads as a bead. From 0 to 0.6 V each clamp leaks under 0.1 nA at 85 C.

![timeline of two wakes at tt](timeline.png)

The timeline above shows two wakes at tt (50 and 400 kOhm at 5 pF), drawn by `tools/timeline.py`
from two decide runs of run A (extracted core).

## Stored-code mode

The threshold follows the supply while the charge current hardly does, so the trip moves with the
supply and the temperature after calibration. A stored code may be used (cal_skip = 1, the code on
ti0..ti4) only while the supply is within 3% and the temperature within 10 C of those at its
calibration. Otherwise the host wakes with cal_skip = 0. A code kept by a wake that began before
the supply was in range must not be stored. In stored-code mode valid rises about
20 us after en. The rule is checked by `trip_drift` at every corner: a code calibrated at the
corner, read 3% of supply or 10 C away, reads no bead at 0.9 Rref and a bead at 1.1 Rref
(12 of 12 cases right, run A).

## Scan mode

With scan = 1 the channel calibrates once and then decides on e0 to e7 in turn, each in a
conversion of its own with the calibrated code and the half unit on. bead_k is latched at the
end of electrode k's conversion and valid rises after the eighth. scan is read once a wake, at
the end of the wake count, and a wake with cal_skip = 1 goes straight from the wake count to the
eight decisions.

| phase | length | what happens |
|---|---|---|
| wake reset and wake | 24 cycles (12 us) | as in single mode |
| calibration | 5 conversions (35 us) | on the reference, through the mux's replica; skipped with cal_skip = 1 |
| decisions | 8 conversions (56 us) | e0 to e7, each selected on the clock edge that starts its discharge |

valid rises 103.75 us after en (68.75 us with cal_skip = 1). The one-hot selects es0..es7 come
from flip-flops and reach the mux through isolation cells whose safe state is 0. Each slice's
gates are driven through rc stages, slow on purpose (74 to 117 ns, 10 to 90%), so that a select
settles inside the 1 us discharge and no mux device is driven past the rails on its edges. The
reference is reached through a second baize_mux with slice 0 held on and its wires loaded as the
buses are, so calibration and decision see the same gates and wire loads.

![timeline of one scan wake at tt](scan_timeline.png)

The timeline above shows one scan wake at tt over the pattern of the scan bench at 8 pF (50k,
400k, open, 50k, shorted, 400k, 50k, 400k), drawn by `tools/scan_timeline.py` from the scan run
at tt of run F.

| parameter | unit | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| right decisions, the pattern at 5 and 8 pF | | 8 of 8 | 8 of 8 at each Cox | 8 of 8 at each Cox | 8 of 8 at each Cox | run F |
| en to valid | us | <= 120 | 103.75 | 103.75 | 103.75 | run F |
| energy a decision, scan wake | nJ | <= 1.3 | 0.600 | 0.439 | 0.875 | run F |
| energy of a single-mode wake (active power x 54.75 us) | nJ | | 2.58 | | | run F (decide) |
| e1's trip after an open e0, against e0's own | % | +-0.5 | | +0.10 | 0.00 | run H |
| right decisions, 8 mismatch seeds at 8 pF | | 8 of 8 | | 8 of 8 seeds | | run F |
| force gate Ron, 0 to 0.6 V | kOhm | <= 10 | 2.00 | 5.36 | 1.42 | run F |
| open 400 kOhm electrode at code 31, over twice vth | | >= 1 | 1.53 | 1.42 | 1.84 | run F |
| largest device voltage of the mux, vdd 1.98 V | V | <= 1.98 | | 1.9832 | 1.9835 | run F |

A decision in scan mode costs 0.60 nJ at tt against 2.58 nJ for a single-mode wake, since the
wake and the calibration are shared by eight. e1's trip after an open e0 fell in the same 0.1%
bracket as e0's own at both corners (153.41 kOhm at ss_cold, 128.94 kOhm at ff_hot).

The mux's stress is unmet and out of reach after three recorded attempts
(`failures/mux-stress-fel-dip.md`). Everything in this table places the five drawn blocks
extracted, with baize_mux, baize_bias and baize_pwr as schematics.

## Electrical characteristics

Each column names its run (the table of runs is at the end of this page), and a value with a
letter of its own comes from that run. "Model" is the Python model (`model/baize.py`) with its
parameters taken from block runs at the same corner. "Schematic" is the channel with every cell
as an xschem schematic. "Extracted" places the core (switch, hold capacitor and buffer)
extracted from its layout, with the other cells as schematics. The figures with the five drawn
blocks extracted follow these tables. A dash means that the column's
source does not give that figure.

### tt (tt, 1.8 V, 27 C)

| parameter | unit | limit | model (A) | schematic (B) | extracted (A) |
|---|---|---|---|---|---|
| right decisions, 50 and 400 kOhm at 5 and 8 pF |  | all | — | 4 of 4 | 4 of 4 |
| wake to decision | us | <= 120 | — | 54.75 | 54.75 |
| calibrated code |  |  | 12 | 12 | 12 |
| Rref, the reference resistor | kOhm |  | 141.00 | 141.00 | 141.00 |
| trip at 7 pF, Rtrip / Rref - 1 | % | +-10 | +2.1 (D) | +1.76 | +2.15 |
| trip at 5 pF | kOhm |  | 141.06 | — | 140.79 |
| trip at 8 pF | kOhm |  | 145.95 | — | 146.22 |
| sampled error, worst of 0.1 to 0.6 V | mV | <= 5 | — | 0.56 | 0.50 |
| pedestal at 0.35 V | mV |  | -0.466 | -0.524 | -0.447 |
| droop over 5 us at 85 C | mV | <= 2 | — | 0.003 | 0.029 |
| buffer phase margin, worst of 0.1 to 0.6 V | deg | >= 60 | — | 74.2 | 70.5 |
| buffer loop gain at 0.1 V | dB | >= 50 | — | 58.6 | 57.2 |
| reference start-up | us | <= 10 | — | 4.05 | 4.05 |
| active power, without the logic | uW | <= 180 | — | 46.7 | 46.9 |
| power-down current at 85 C | nA | <= 200 | — | 15.3 | 15.6 |

### ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high)

| parameter | unit | limit | model (A) | schematic (B) | extracted (A) |
|---|---|---|---|---|---|
| right decisions, 50 and 400 kOhm at 5 and 8 pF |  | all | — | 4 of 4 | 4 of 4 |
| wake to decision | us | <= 120 | — | 54.75 | 54.75 |
| calibrated code |  |  | 14 | 14 | 14 |
| Rref, the reference resistor | kOhm |  | 153.33 | 153.33 | 153.33 |
| trip at 7 pF, Rtrip / Rref - 1 | % | +-10 | — | -1.76 | -1.37 |
| trip at 5 pF | kOhm |  | 147.25 | — | 147.53 |
| trip at 8 pF | kOhm |  | 153.39 | — | 153.68 |
| sampled error, worst of 0.1 to 0.6 V | mV | <= 5 | — | 0.46 | 0.34 |
| pedestal at 0.35 V | mV |  | -0.389 | -0.441 | -0.290 |
| droop over 5 us at 85 C | mV | <= 2 | — | 0.002 | 0.026 |
| buffer phase margin, worst of 0.1 to 0.6 V | deg | >= 60 | — | 76.6 | 72.9 |
| buffer loop gain at 0.1 V | dB | >= 50 | — | 60.4 | 59.0 |
| reference start-up | us | <= 10 | — | 4.64 | 4.64 |
| active power, without the logic | uW |  | — | 34.1 | 34.2 |
| power-down current at 85 C | nA | <= 200 | — | 27.9 | 28.2 |

### ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low)

| parameter | unit | limit | model (A) | schematic (B) | extracted (A) |
|---|---|---|---|---|---|
| right decisions, 50 and 400 kOhm at 5 and 8 pF |  | all | — | 4 of 4 | 4 of 4 |
| wake to decision | us | <= 120 | — | 54.75 | 54.75 |
| calibrated code |  |  | 9 | 9 | 9 |
| Rref, the reference resistor | kOhm |  | 128.49 | 128.49 | 128.49 |
| trip at 7 pF, Rtrip / Rref - 1 | % | +-10 | — | -0.20 | -0.20 |
| trip at 5 pF | kOhm |  | 126.94 | — | 126.70 |
| trip at 8 pF | kOhm |  | 129.79 | — | 129.55 |
| sampled error, worst of 0.1 to 0.6 V | mV | <= 5 | — | 0.75 | 0.76 |
| pedestal at 0.35 V | mV |  | -0.677 | -0.691 | -0.683 |
| droop over 5 us at 85 C | mV | <= 2 | — | 0.006 | 0.034 |
| buffer phase margin, worst of 0.1 to 0.6 V | deg | >= 60 | — | 70.2 | 66.6 |
| buffer loop gain at 0.1 V | dB | >= 50 | — | 53.8 | 52.7 |
| reference start-up | us | <= 10 | — | 3.60 | 3.60 |
| active power, without the logic | uW |  | — | 68.2 | 68.4 |
| power-down current at 85 C | nA | <= 200 | — | 20.4 | 20.7 |

The model's pedestal is taken at 7/36 vdd, the level where calibration and decision turn (0.35 V
at 1.8 V), and its trips at 5 and 8 pF come from the model bench of run A with its parameters from
block runs at that corner. The model does not simulate the sequence, the power or the buffer's
loop. Droop and power-down are held at 85 C whatever the corner. The trip row at the fast, hot
corner with the supply at 1.62 V reads +1.37% (code 4), and at the slow, cold corner with the
supply at 1.98 V +0.98% (code 19), both from run A.

## With the five drawn blocks extracted

Run E places baize_core, baize_isrc, baize_cmp, baize_refz and baize_vth extracted from their
layouts, with baize_bias and baize_pwr as schematics. The columns "core" repeat the extracted
column of run A above, where only the core was drawn.

| parameter | unit | limit | tt core (A) | tt five (E) | ss_cold core (A) | ss_cold five (E) | ff_hot core (A) | ff_hot five (E) |
|---|---|---|---|---|---|---|---|---|
| right decisions, 50 and 400 kOhm at 5 and 8 pF |  | all | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| wake to decision | us | <= 120 | 54.75 | 54.75 | 54.75 | 54.75 | 54.75 | 54.75 |
| calibrated code |  |  | 12 | 12 | 14 | 14 | 9 | 8 |
| trip at 7 pF, Rtrip / Rref - 1 | % | +-10 | +2.15 | +0.98 | -1.37 | -2.93 | -0.20 | +2.54 |
| held voltage, stored-code against calibrated flow | % | +-0.1 | -0.0014 | +0.124 | | +0.124 | | +0.029 |
| sampled error, worst of 0.1 to 0.6 V | mV | <= 5 | 0.50 | 0.50 | 0.34 | 0.34 | 0.76 | 0.76 |
| buffer phase margin | deg | >= 60 | 70.5 | 70.4 | 72.9 | 72.8 | 66.6 | 66.5 |
| active power, without the logic | uW | <= 180 | 46.9 | 47.1 | | | | |
| power-down current at 85 C | nA | <= 200 | 15.6 (transient) | 2.9 (settled) | 28.2 (transient) | 1.1 (settled) | 20.7 (transient) | 16.6 (settled) |
| charge source step error, 32 codes | LSB | <= 0.5 | | 0.003 | | 0.005 | 0.017 | 0.008 |
| model's largest trim error | LSB | | 0.004 (model deck) | 0.002 | | 0.003 | | 0.004 |

The trip moved inside its half-unit window at every corner, and at ff_hot the calibration keeps
one code less (`failures/trip-code-drawn-blocks.md`). The held-voltage difference of the two
flows is unmet (`failures/trip-flows-held-drawn-blocks.md`). The power-down figures of run A were
taken while the divider's decoupling cap still charged. Run E takes them once settled (design
review R12), so the worst corner is now ff_hot.

## With the mux placed

Run F places baize_mux and its replica (schematics) beside the five drawn blocks of run E; every
single-mode bench runs with scan = 0 on e0 and the other electrodes held at vss by the mux.

| parameter | unit | limit | tt (E) | tt (F) | ss_cold (E) | ss_cold (F) | ff_hot (E) | ff_hot (F) |
|---|---|---|---|---|---|---|---|---|
| right decisions, 50 and 400 kOhm at 5 and 8 pF |  | all | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| calibrated code |  |  | 12 | 12 | 14 | 14 | 8 | 9 |
| trip at 7 pF, Rtrip / Rref - 1 | % | +-10 | +0.98 | +1.75 | -2.93 | -1.72 | +2.54 | -0.74 |
| trip over 8 seeds at tt | % | +-10 | -1.37 to +1.37 | -1.23 to +1.75 | | | | |
| held voltage, stored-code against calibrated flow | % | +-0.1 | +0.124 | +0.126 | +0.124 | +0.119 | +0.029 | +0.033 |
| model against transistors, 5 and 8 pF | % | <= 5 | 0.19 | 0.25 | 0.19 | 0.25 | 0.19 | 0.25 |
| active power, without the logic | uW | <= 180 | 47.1 | 47.1 | | | | |
| power-down current at 85 C, settled | nA | <= 200 | 2.9 | 3.4 | 1.1 | 1.4 | 16.6 | 18.9 |
| reference start-up | us | <= 10 | 4.05 | 4.05 | 4.64 | 4.64 | 3.60 | 3.60 |

The trip's bracket is 0.5% wide in run F (0.39% in run E), since the search now starts from Rref
(`failures/ci-trip-chains-time-out.md`). The trip moved by +0.77% at tt and +1.21% at ss_cold
with the same codes, and at ff_hot the calibration keeps code 9, as in run A. The power-down
current rose by 0.5 nA at tt and 2.3 nA at ff_hot with the mux and its isolation cells placed;
how much of that each one draws was not measured.

## With every leaf drawn

Run L places every analog block extracted from its compact layout (the charge source steered at
its cascodes' drains, the core with its switch's new pull-down order, the bias, the power cell,
the mux and the clamp drawn) and the kit's cells from the kit's own drawing, against run F with
the five first drawings and the rest as schematics.

| parameter | unit | limit | tt (F) | tt (L) | ss_cold (F) | ss_cold (L) | ff_hot (F) | ff_hot (L) |
|---|---|---|---|---|---|---|---|---|
| right decisions, 50 and 400 kOhm at 5 and 8 pF |  | all | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| calibrated code |  |  | 12 | 12 | 14 | 14 | 9 | 9 |
| trip at 7 pF, Rtrip / Rref - 1 | % | +-10 | +1.75 | +1.25 | -1.72 | -2.20 | -0.74 | -0.74 |
| trip over 8 seeds at tt | % | +-10 | -1.23 to +1.75 | -1.23 to +1.75 | | | | |
| model against transistors, 5 and 8 pF | % | <= 5 | 0.25 | 0.25 | 0.25 | 3.24 | 0.25 | 0.25 |
| active power, without the logic | uW | <= 180 | 47.1 | 50.0 | | | | |
| power-down current at 85 C, settled | nA | <= 200 | 3.4 | 3.3 | 1.4 | 1.1 | 18.9 | 19.0 |
| reference start-up | us | <= 10 | 4.05 | 4.27 | 4.64 | 4.96 | 3.60 | 3.78 |
| sampled error, worst of 0.1 to 0.6 V | mV | <= 5 | 0.50 | 0.48 | 0.34 | 0.33 | 0.76 | 0.68 |
| buffer phase margin | deg | >= 60 | 70.4 | 73.8 | 72.8 | 74.9 | 66.5 | 70.0 |
| scan energy per decision | nJ | <= 1.3 | 0.60 | 0.64 | 0.44 | 0.46 | 0.88 | 0.94 |

At ss_cold the model calibrates to code 13 where the transistors keep 14; with the transistors'
code the model's trips lie 0.38% and 0.28% from theirs at 5 and 8 pF. The active power and scan
energy rose with the charge source's steering, which keeps every unit flowing (about 1.5 uA more
at tt), and the reference starts about 7% later with the drawn bias's wiring on its mirror
nodes. The figures of run F come from the run F column above; those of run L from its
`build/signoff/baize/spec/values.csv`.

## Offsets before and after calibration

The offsets between the impedance and the decision cancel at the trip point. Before
calibration they are those of the blocks, from 30 fixed seeds at tt in run A.

| offset (30 seeds, tt) | mean | sigma | mean +- 3 sigma | source |
|---|---|---|---|---|
| comparator, against the real divider | +0.90 mV | 6.72 mV | -19.26 to +21.07 mV | schematic |
| buffer at 0.35 V | -0.49 mV | 3.20 mV | -10.09 to +9.11 mV | extracted core |
| pedestal at 0.35 V | -0.447 mV | 0.0066 mV | -0.466 to -0.427 mV | extracted core |
| unit current of the charge source | 76.2 nA | 2.55 nA (3.35%) | 68.5 to 83.9 nA | extracted core on sense |
| step error at the 15-to-16 carry | +0.003 LSB | 0.211 LSB | -0.63 to +0.64 LSB | extracted core on sense |

What they do to the trip is shown by run C: over the 8 seeds of the trip mismatch row, the trip
at 7 pF with code 16 held and no calibration, against the calibrated trip.

| trip error at 7 pF, 8 seeds, tt | mean | sigma | range |
|---|---|---|---|
| code 16 held, no calibration | -10.27% | 3.61% | -14.53 to -3.28% |
| calibrated | +0.00% | 0.91% | -1.09 to +1.41% |

Under mismatch the calibrated trip of the sign-off run (the same 8 seeds at tt, run A) lies
between -0.98 and +1.37% of Rref, with codes 11 to 15.

## Noise

ngspice has no periodic noise analysis, so the sampled noise is an estimate from `.noise` of the
tracking sampler on the reference (the model bench, run A).

| estimate, uV rms | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C of the core and the reference resistor | 35.2 | 32.6 | 42.3 |
| sqrt(kT / Ch), for comparison | 37.2 | 34.2 | 42.9 |
| the bias and the charge source | 322 | 288 | 377 |
| all, in one conversion | 324 | 290 | 379 |
| all, in percent of the trip level | 0.09% | 0.09% | 0.10% |

The trip's noise is set by the charge current's own noise across the reference, not by the hold
capacitor's kT/C.

## Power

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| active power of the analog blocks, mean over a wake | 46.9 uW | 34.2 uW | 68.4 uW | transistors, run A |
| logic, estimate | 4.2 to 4.6 uW | | | the flow's power report at its slow and fast Liberty corners, run A |
| power-down current at 85 C | 15.6 nA | 28.2 nA | 20.7 nA | transistors, run A |
| energy of one reading from wake, estimate | 2.8 nJ | | | (46.9 + 4.6) uW x 54.75 us |

The active power is the supply's mean over a whole wake of transistors, with the logic in
d_cosim, which draws nothing from the supply. The logic's share is an estimate from the stock
flow's power report at the channel's activity, at the kit's slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners, which the flow times. Power-down is held at 85 C at every corner, with the clock stopped.

## Trip against Cox

![trip resistance against Cox](trip_vs_cox.png)

The trip rises with Cox because the electrode settles less in the 5 us charge, while the
calibration on the reference (6.5 pF) leaves it near Rref between 3 and 6 pF. Run D (tt, code
12): the model over 3 to 12 pF, with the transistors bisected at 3, 5, 8 and 12 pF.

| Cox (pF) | 3 | 5 | 7 | 8 | 12 |
|---|---|---|---|---|---|
| model trip (kOhm) | 139.7 | 141.1 | 143.9 | 145.9 | 159.1 |
| transistor trip (kOhm) | 139.4 | 140.8 | | 146.2 | 159.5 |

## Layout

![baize_core layout](core_layout.png)

baize_core is drawn compact by `layout/baize_core.tcl`, 73.8 x 74.5 um (5 511 um²): devices
on shared diffusion, the switch's gate-drive logic as standard-cell pairs, local interconnect
stubs into metal1 channels and metal2 spines. The buffer's input pair is ABBAABBA on one
diffusion between dummies, the first-stage mirror AABBBBAA, and the hold node on the MIM top
plate with the bottom plate at vss. `signoff run signoff/core.toml` (2026-12-25) ends SIGNOFF
PASS: DRC clean in KLayout and Magic, LVS matched in Netgen, capacitance extracted. The figures
of run A above are from the earlier row-and-channel core (22 999 um²). The floorplan is in
`layout.md`, with the four other drawn blocks.

| port | direction |
|---|---|
| vdd, vss | supply |
| en | input |
| ibn | bias, 1 uA into the core |
| smp | input, sample while high |
| vin | input, the sensed electrode or reference |
| vout | output, the buffered hold node |

The logic (baize_ctrl) goes through the kit's stock OpenROAD flow on sky130hd at slow and fast
corners with a 5% derate, early and late (run A): 285 cells without fill on an 86.0 x 86.0 um
die, no routing or antenna violation, worst setup slack +17.77 ns (slow) and worst hold slack
+0.114 ns (fast) at the 2 MHz clock.

## Runs

| run | command | what it places |
|---|---|---|
| A | `.ci/run` on a clean clone (2026-12-23): `signoff run signoff/baize.toml` and `signoff/core.toml` | extracted core; the model bench's model and its transistor bisections |
| B | `make schematic-record` (2026-12-23) | every cell as a schematic; the drawn core's schematic has no wire-load estimates |
| C | `make offsets` (2026-12-23) | extracted core, 8 seeds at tt |
| D | `make model-sweep` (2026-12-23) | the model at tt; transistors with the extracted core |
| E | `.ci/run` on a clean clone (2026-12-23) after the four blocks were drawn: `signoff run signoff/baize.toml` | the five drawn blocks extracted; the model bench's model and its transistor bisections |
| F | `.ci/run` on a clean clone (2026-12-23) after the scan mode was built: `signoff run` on each configuration in `signoff/` | the five drawn blocks extracted, baize_mux, baize_bias and baize_pwr as schematics; the model bench's model and its transistor searches |

| L | `.ci/run` on a clean clone (2026-12-25) after every analog leaf was drawn compact: `signoff run` on each configuration in `signoff/` | every analog block extracted, the kit's cells extracted from the kit's drawing; the model bench's model and its transistor searches |

Runs B to D are kept outside CI. Every run simulates the logic through d_cosim (Verilator) in
the whole channel.
