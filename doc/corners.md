# Corners, crossings and mismatch

The sign-off corners pair the slow process with the low supply and 0 C, and the fast process
with the high supply and 85 C, with the passives following the transistors. The specification's
ranges also allow the other pairings, and every block has mismatch that the corners do not show.
This page records the runs made beyond the sign-off corners and the limits that the block
mismatch rows in `signoff/baize.toml` hold. Each table says where its figures come from: the
drawn core extracted from its layout with the other cells as schematics, or the schematic
throughout (xschem leaf cells with junction areas and estimated wire loads). None is from the
model.

## Crossings

Each block's shortest bench was run once at four crossings, defined as corners in
`benches/crossings.toml` (which includes `signoff/baize.toml` and lives outside `signoff/`, so
`make test` does not run it). A row's verdict is signoff's own, taken with the row's own
conditions, so the droop row is still judged at 85 C at the cold crossings. The stress row's
limit is the device rating of 1.98 V whatever the supply.

One row misses at a crossing. The switch's stress at ss, 0 C and 1.98 V is as high as at the
fast corner, so the `sampler_stress` row runs at both ss_cold and ff_hot with the supply at
1.98 V, and stays in `signoff/pending` with both figures (doc/failures/sampler-stress-edges.md).
The buffer's loop gain at 0.1 V fell to 48.4 dB at ff, 85 C and 1.62 V with the input pair at
L = 2, where the pair has the least source-drain voltage. With the pair at L = 5 it is 50.8 dB
there (doc/failures/ota-gain-low-supply-fast-hot.md), and the case stays an own row,
`buffer_gain_low_fast_hot_low_supply`.

<!-- crossings: written by make crossings (tools/crossings.py) -->
| crossing | process, temperature, supply, passives |
|---|---|
| ss_cold_hv | ss, 0 C, 1.98 V, res and cap high |
| ff_hot_lv | ff, 85 C, 1.62 V, res and cap low |
| ss_rc_low | ss, 0 C, 1.62 V, res and cap low |
| ff_rc_high | ff, 85 C, 1.98 V, res and cap high |

Rows (signoff's verdict at each crossing):

| bench | row (limit) | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| isrc_dc | isrc_half_unit (at least 0.4, at most 0.6) | 0.515816 | 0.511027 | 0.507608 | 0.518377 |
| isrc_dc | isrc_dnl (at most 0.5) | 0.0127868 | 0.0171212 | 0.00863737 | 0.0213893 |
| cmp_tran | cmp_decides (at least 1) | 1 | 1 | 1 | 1 |
| ota_ac | buffer_phase_margin (at least 60) | 73.6922 deg | 65.849 deg | 67.1219 deg | 72.7837 deg |
| ota_ac | buffer_gain_low (at least 50) | 59.2017 dB | 50.7716 dB | 58.4557 dB | 53.707 dB |
| ota_ac | buffer_gain_low_fast_hot_low_supply (at least 50) | 59.2017 dB | 50.7716 dB | 58.4557 dB | 53.707 dB |
| ota_ac | buffer_gain_high (at least 66) | 68.7308 dB | 68.0488 dB | 70.9294 dB | 68.0168 dB |
| sample_err | sample_error (at most 5) | 0.4868 mV | 0.5561 mV | 0.3794 mV | 0.6518 mV |
| droop | droop (at most 2) | 0.0262 mV | 0.0338 mV | 0.0308 mV | 0.0286 mV |
| ref_start | reference_startup (at most 10) | 4.06839 us | 4.01648 us | 4.28384 us | 3.9625 us |
| stress | sampler_stress (at most 1.98) | **2.02304 V, missed on the schematic** | 1.65722 V | 1.66543 V | **2.02424 V, missed on the schematic** |

Other figures from the same runs:

| bench | figure | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| isrc_dc | n0_eff | 20.99 | 21.36 | 21 | 21.45 |
| isrc_dc | iu_na | 65.06 | 97.31 | 83.84 | 74.85 |
| isrc_dc | half_lsb | 0.5158 | 0.511 | 0.5076 | 0.5184 |
| isrc_dc | dnl_lsb | 0.01279 | 0.01712 | 0.008637 | 0.02139 |
| isrc_dc | compl_err_open_pct | -0.06895 | -0.2575 | -0.06073 | -0.1897 |
| isrc_dc | i_supply_ua | 2.796 | 4.225 | 3.603 | 3.258 |
| cmp_tran | ok | 1 | 1 | 1 | 1 |
| cmp_tran | t_dec_ns | 13.46 | 18.22 | 35.6 | 9.319 |
| cmp_tran | kick_mv | 3.377 | 3.682 | 2.447 | 4.187 |
| cmp_tran | vth_v | 0.3893 | 0.321 | 0.3207 | 0.3896 |
| ota_ac | pm_deg | 73.69 | 65.85 | 67.12 | 72.78 |
| ota_ac | gbw_mhz | 3.879 | 4.728 | 5.456 | 3.408 |
| ota_ac | a0_db_mv100 | 59.2 | 50.77 | 58.46 | 53.71 |
| ota_ac | a0_db_mv600 | 68.73 | 68.05 | 70.93 | 68.02 |
| sample_err | max_abs_mv | 0.4868 | 0.5561 | 0.3794 | 0.6518 |
| sample_err | pedestal_mv | -0.4611 | -0.503 | -0.364 | -0.5662 |
| droop | droop_mv | 0.0262 | 0.0338 | 0.0308 | 0.0286 |
| ref_start | t_us | 4.068 | 4.016 | 4.284 | 3.962 |
| ref_start | ichg_err_12us_pct | 0.01622 | 0 | 0.01519 | 0 |
| ref_start | ib_chg_ua | 0.8961 | 1.365 | 1.18 | 1.034 |
| stress | vmax_v | 2.023 | 1.657 | 1.665 | 2.024 |
| stress | over_longest_ns | 4.006 | 0 | 0 | 3.237 |
| stress | over_total_ns | 452.8 | 0 | 0 | 304 |
| stress | vg_max_v | 2.582 | 2.119 | 1.736 | 2.758 |

baize_core extracted from its layout, the other cells from their schematics, no mismatch. Made by `make crossings`: 28 runs, 9.8 minutes of simulation, 3.3 minutes of wall time with 3 at a time.
<!-- end of crossings -->

## Mismatch of the blocks

Offsets between the impedance and the decision cancel at the trip point, because the reference
and the electrode pass through the same switch, buffer and comparator. They do move the code
that the reference needs, so what they must not do is push that code out of the trim range.
The range's tight end is the low one: at ff, 85 C and 1.62 V the reference needs N = 25.53
units, 4.03 codes above the range's end at N0 + 0.5 = 21.5 (the range table in the
`baize_isrc` schematic). There one code is 3.92% of the current and, with the threshold at
0.321 V, 12.57 mV at the comparator. An offset that lowers the effective threshold (the
comparator's offset referred to inp, less the buffer's offset and the pedestal) lowers the
needed code by the offset over 12.57 mV. The high end has 12.2 codes of margin (N = 39.78 at
ss, 0 C, 1.98 V against 52) and binds nothing here.

The 4.03 codes are shared at 3 sigma: 3 codes to the unit current (the bias and the charge
source's mirrors, which move every unit at once), 2 to the comparator, 1 to the buffer and 0.5
to the pedestal. These are independent, so they add as a root sum of squares: 3.77 codes, and
the rest covers the reference resistor and capacitor and the threshold divider, each a large
device or many units.

The trim step error is held to the trip instead. With the half unit on in the decision, a step
error d (in LSB) leaves the kept code between 0.5 + d LSB low and 0.5 LSB high. At N = 25.53 a
code is 3.92% of the current, and the trip moves at most 1.25 times as much as the current, so
4.9% of trip a code. The trip limit of 10%, less the trip budget's other terms (Cox 6.5 against 7 pF
0.6%, the two charge paths 0.5%, noise 0.1%), leaves 8.8%, so 0.5 + d must stay under 1.8 LSB
and d under 1.3 LSB. The search needs every step positive (d above -1 LSB), so the row holds
the step error within +-1 LSB. The worst step is the 15-to-16 carry, where all 31 switched
units change at once.

Each row runs 30 fixed seeds at tt, and signoff judges mean +- 3 sigma (statistic "3sigma") or
sigma/mean against the limits. The figures are from the whole sign-off run of `.ci/run` on a
clean clone (2026-12-23). core_offset places the drawn core, extracted from its layout, and
isrc_step places it on the charge source's sense output. cmp_offset is the comparator and the
threshold divider as schematics.

| row | figure | limit | mean | sigma | mean - 3 sigma | mean + 3 sigma | at the low end |
|---|---|---|---|---|---|---|---|
| cmp_offset_mismatch | comparator offset (mV) | +-25 | +0.90 | 6.72 | -19.26 | +21.07 | 1.68 codes |
| buffer_offset_mismatch | buffer offset at 0.35 V (mV), extracted core | +-12.5 | -0.49 | 3.20 | -10.09 | +9.11 | 0.80 codes |
| pedestal_mismatch | pedestal at 0.35 V (mV), extracted core | +-6 | -0.447 | 0.0066 | -0.466 | -0.427 | 0.04 codes |
| trim_unit_spread | unit current (nA) | sigma/mean 3.9% | 76.2 | 2.55 (3.35%) | 68.5 | 83.9 | 2.56 codes |
| trim_step_mismatch | step error at the carry (LSB) | +-1 | +0.003 | 0.211 | -0.629 | +0.636 | |

Every row is met. Together the four offsets take 3.17 codes of the 4.03 (root sum of squares).
The buffer's input pair is at L = 5 here (doc/failures/ota-gain-low-supply-fast-hot.md). With
the pair at L = 2 the drawn core's buffer offset had a sigma of 3.79 mV, and the schematic core's
2.36 mV. The reason for the larger spread of the drawn core has not been looked into yet, and the
extracted figure is the one that binds.
Over the same seeds the half unit lay between 0.48 and 0.54 LSB. The mend below raised the
needed N by about 1.6% at tt (Iu 76.1 nA against 77.3 nA in the range table), which widens the
low-end margin. The derivation keeps the table's 25.53.

The unit current first spread with sigma/mean = 6.1% (4.6 codes at 3 sigma by itself). The bias
and the charge source's mirrors were mended with larger devices and a doubled pfet reference
(doc/failures/isrc-unit-current-spread.md). After the mend, at the sign-off corners, the
reference starts within 4.64 us (ss_cold, from the start of the 2 us supply ramp; 2.83 us
before), the charge current at the first charge is within 0.02% of its settled value, and the
unit current is 76.1 nA at tt, 62.2 nA at ss_cold and 100.5 nA at ff_hot with N0 = 21.0 to 21.4
(`signoff sim signoff/baize.toml isrc_dc ref_start --corner tt,ss_cold,ff_hot`).

Run time of a sample in the sign-off run of `.ci/run` (2026-12-23), 8 runs side by side: cmp_offset 11 s (a
bisection of 15 single-strobe runs at a 0.5 ns step), core_offset 6 s, isrc_step 7 s. The 90
runs took 12 minutes of the cores.

## Offsets before and after calibration

Before calibration the channel's offsets are those of its blocks (the table above: comparator
+0.9 +- 6.7 mV, buffer -0.3 +- 3.8 mV, pedestal -0.47 mV, unit current +-3.35%). What they do
to the trip is shown by `benches/offsets.py`. In each sample it calibrates once at Rsol =
141 kOhm, then bisects the trip at Cox = 7 pF twice with stored-code wakes: with the calibrated
code held, and with code 16 held and no calibration. Code 16 (10000) is the search's first trial
and the middle of the 32 codes to within the half unit, so it stands for the channel as built at
its nominal current. Both trips are bisected inside Rref (1 +- 40%) to 0.5% and taken against
that sample's own reference resistor, over the 8 fixed seeds of the trip_mismatch row at tt.

The error with code 16 holds everything that calibration removes: the unit current's spread,
the offsets of the comparator, buffer and switch, and the design's own distance from code 16
(the typical code at tt is 12 or 13, about 10% of current below code 16), which is most of its
mean. The whole-channel decks hold the step under 0.5 ns through each strobe's regeneration, and
the last bracket of each bisection is decided again at half that step.

`make offsets` runs `signoff sim benches/offsets.toml offsets --corner tt --samples 8` and
writes the tables below with `tools/offsets_report.py`. `benches/offsets.toml` includes
`signoff/baize.toml` and adds the bench and two stretch rows that give signoff the sample count.
It stays outside `signoff/`, so CI does not run it. A sample is one calibrated wake and about 26
stored-code wakes of 24 us. The 8 samples, 3 at a time on a machine shared with other runs,
took 28 minutes with the extracted core (2026-12-23, input pair at L = 5).

<!-- offsets: written by make offsets (tools/offsets_report.py) -->
| seed | code | Rref (kOhm) | trip, code 16 (kOhm) | error, code 16 (%) | trip, calibrated (kOhm) | error, calibrated (%) |
|---|---|---|---|---|---|---|
| 1 | 13 | 140.73 | 129.52 | -7.97 | 142.71 | +1.41 |
| 2 | 15 | 141.02 | 136.39 | -3.28 | 139.92 | -0.78 |
| 3 | 11 | 140.85 | 121.26 | -13.91 | 141.95 | +0.78 |
| 4 | 13 | 141.71 | 127.76 | -9.84 | 140.16 | -1.09 |
| 5 | 12 | 140.74 | 124.24 | -11.72 | 141.84 | +0.78 |
| 6 | 11 | 141.40 | 120.86 | -14.53 | 140.30 | -0.78 |
| 7 | 13 | 141.76 | 128.69 | -9.22 | 141.10 | -0.47 |
| 8 | 12 | 140.56 | 124.09 | -11.72 | 140.78 | +0.16 |

| trip error | mean (%) | sigma (%) | least (%) | greatest (%) | worst (%) |
|---|---|---|---|---|---|
| code 16, no calibration | -10.27 | 3.61 | -14.53 | -3.28 | -14.53 |
| calibrated | +0.00 | 0.91 | -1.09 | +1.41 | +1.41 |

baize_core extracted from its layout, the other cells from their schematics, tt, 8 fixed seeds, Cox 7 pF. Made by `make offsets`.
<!-- end of offsets -->

Calibration removes nearly all of the error. With code 16 held, the trip lies 3.3 to 14.5% under
Rref (mean -10.3%, sigma 3.6%), and four of the eight seeds miss the trip limit of +-10%.
Calibrated, the same seeds trip between -1.09 and +1.41% (mean 0.00%, sigma 0.91%). The
calibrated trips agree with the trip_mismatch row of the sign-off run to within 0.2% (one step
of its bisection), and the codes are the same.

## Stored codes at the corners

`trip_drift` calibrates at Rsol = 141 kOhm and reads with that code at a changed supply or
temperature, where 0.9 Rref must read no bead and 1.1 Rref a bead. It now runs at all three
corners, and the stored_code rows hold at each. At the extreme corners a step of 3% or 10 C from
the corner leaves the specification's ranges, so both the calibration and the reading are kept
inside them: where a step would leave, the reading is placed at the range's end and the
calibration one step inside it, with a calibration of its own.

| corner | code at the corner | supply -3% | supply +3% | 10 C colder | 10 C hotter |
|---|---|---|---|---|---|
| tt | 12 | 1.8 to 1.746 V: right | 1.8 to 1.854 V: right | 27 to 17 C: right | 27 to 37 C: right |
| ss_cold | 14 | 1.670 to 1.62 V, code 15: right | 1.62 to 1.669 V: right | 10 to 0 C, code 13: right | 0 to 10 C: right |
| ff_hot | 9 | 1.98 to 1.921 V: right | 1.922 to 1.98 V, code 8: right | 85 to 75 C: right | 75 to 85 C, code 10: right |

The drawn core extracted from its layout, the other cells as schematics, no mismatch, from the
whole sign-off run of `.ci/run` on a clean clone (2026-12-23). A code in a cell is the
calibration's own where the calibration was moved inside the range. With the buffer's input pair
at L = 2 the ss_cold cells held codes 14 and 12, and every reading was right as well. A run took
about 3.7 minutes of one core at the extreme corners on an otherwise idle machine (three
calibrated wakes, eight stored-code wakes, three reference runs) and 2.8 at tt. A first version
that read outside the ranges (1.57 V at ss_cold, 2.04 V and 95 C at ff_hot) was right at both
corners as well.
