# CI time

CI builds everything with `make` (xschem netlists, the Verilator library, synthesis, the logic
through the stock OpenROAD flow, the Icarus benches of the logic and the drawn core), runs the
project's own tests, then `signoff run signoff/baize.toml` and `signoff run signoff/core.toml`.
The aim is 30 minutes on 8 cores (design review R8). The limit of CI is 120 minutes.

## Measured on a slower machine

Run N, `.ci/run` on a clean clone with an empty HOME on 8 cores with nothing else running
(2026-12-25), on a commit that changed documents only (the design of run M), was green and took
3 273 s (54.6 min). `signoff run signoff/baize.toml` ended SIGNOFF OPEN with spec 57 of 59, the
two unmet rows sampler_stress (2.0522 V) and mux_stress (1.98125 V) as in run M, its four
planted faults caught, and the nine blocks' configurations each ended SIGNOFF PASS.

| part | minutes |
|---|---|
| installs, `make -j`, the own tests and the nine blocks' configurations side by side | 2.7 |
| `signoff run signoff/baize.toml`, its rows | 49.5 |
| its four planted faults | 2.3 |
| all | 54.6 |

The rows by bench, from `python3 tools/bench_time.py build/signoff/baize/spec` on that run's
folders (9.1 simulations at a time on average):

| bench | runs | minutes of simulation | longest run | its minutes |
|---|---|---|---|---|
| trip | 11 | 118.6 | ss_cold, 7 pF | 12.6 |
| scan | 14 | 71.1 | ss_cold, 8 pF | 5.5 |
| model | 3 | 58.9 | ss_cold | 12.4 |
| trip_drift | 3 | 47.8 | ss_cold | 18.1 |
| carry | 2 | 42.6 | ss_cold, 8 pF | 16.2 |
| wake_faults | 9 | 33.7 | ss_cold, case 2 | 4.3 |
| decide | 12 | 21.6 | ss_cold, 8 pF, 400 kOhm | 2.1 |
| trip_range | 2 | 16.0 | ff_hot, 7 pF, 1.62 V | 8.1 |
| isrc_step, core_offset, cmp_offset | 90 | 12.1 | | 0.3 |
| the other 18 benches | 47 | 28.3 | pd, ff_hot | 2.6 |
| all | 193 | 451.0 | | |

Two runs took over 15 minutes under full load: the drift chain at ss_cold (18.1) and the
carry-over search at ss_cold (16.2). The calibrated wake at tt, 8 pF and 50 kOhm, run alone on
one core from run N's folder, took 107.3 s against 65.4 s from run K's folder on the machine of
runs J to M, and gave the same decision and code: the same decks run about 1.6 times slower a
core on this machine, and the 451.0 minutes of simulation against run M's 313.3 follow from it.
Neither the aim of 30 minutes nor the 15 minutes a run is met here.

## Measured with every leaf drawn

Run M, `.ci/run` on a clean clone with an empty HOME on 8 cores with nothing else running
(2026-12-25), on the last commit that touched a source (the resistor finger arrays drawn by one
procedure, the geometry unchanged), was green and took 2 335 s (38.9 min): `make -j`, the own
tests and the nine blocks' configurations side by side 2.4 minutes, the channel's rows 34.5
minutes (313.3 minutes of simulation), its four planted faults 2.0 minutes. Every row gave the
figure of run L, and the longest run was a drift chain at ss_cold, 12.9 minutes. Runs K, L and M
of the same design thus took 41.3, 41.4 and 38.9 minutes: the plan's 40 minutes are met in the
last and missed in the two before by the run-to-run spread of about 1.5 minutes, and the aim of
30 is missed in all three.

Run L, `.ci/run` on a clean clone with an empty HOME on 8 cores with nothing else running
(2026-12-25), on the commit that drew every analog leaf compact, was green and took 2 486 s
(41.4 min). `signoff run signoff/baize.toml` ended SIGNOFF OPEN with sampler_stress and
mux_stress (out of reach as recorded) and the listed miss in `signoff/pending`, its four planted
faults caught, and the nine blocks' configurations each ended SIGNOFF PASS. The 40 minutes of
the plan are missed by 1.4 minutes, and the aim of 30 by 11.4.

| part | minutes |
|---|---|
| installs, `make -j` (netlists, layouts, logic, flow) and the own tests | 2.2 |
| the nine blocks' configurations, side by side | 0.6 |
| `signoff run signoff/baize.toml`, its rows | 36.4 |
| its four planted faults | 2.3 |
| all | 41.4 |

The rows by bench (`python3 tools/bench_time.py build/signoff/baize/spec` on that run's folders,
minutes of simulation under the load of the others, 9.0 at a time on average):

| bench | runs | minutes of simulation | longest run | its minutes |
|---|---|---|---|---|
| trip | 11 | 73.1 | ss_cold | 8.2 |
| scan | 14 | 58.2 | ss_cold, 8 pF | 4.6 |
| model | 3 | 38.9 | ss_cold | 8.4 |
| trip_drift | 3 | 33.7 | ss_cold | 13.3 |
| carry | 2 | 31.8 | ss_cold | 12.7 |
| wake_faults | 9 | 26.2 | tt, case 2 | 3.5 |
| decide | 12 | 19.5 | tt, 8 pF, 50 kOhm | 1.9 |
| trip_range | 2 | 12.1 | ss_cold, 1.98 V | 6.1 |
| isrc_step, core_offset, cmp_offset | 90 | 11.0 | | 0.3 |
| the other 18 benches | 47 | 21.8 | pd, ff_hot | 1.9 |
| all | 193 | 326.3 | | |

No run of a bench took over 15 minutes; the longest was a drift chain at ss_cold, 13.3 minutes.
Run K, the clean-clone run before it on the same design with the blocks' configurations one
after another after the channel's and the build on one job, took 2 479 s (41.3 min), its rows
2 086 s and 311.5 minutes of simulation. Both gave the same figure in every row. In run L the
blocks' configurations ran side by side ahead of the channel's (34 s for the nine, against 86 s
one after another in run K), and against run J the comparator's mismatch deck took the ring
(9.2 minutes of simulation to 1.3), but the wakes grew dearer.

A calibrated wake at tt, 8 pF and 50 kOhm, run alone from run K's folder, took 65.4 s of one
core; the same deck with the mux's extracted cell swapped for its schematic took 59.7 s, and the
deck of run J (mux and bias as schematics, first-drawn charge source and core) 60.1 s
(2026-12-25). The drawn mux costs about 9% a wake: each of its 199 kOhm resistors is six
res_high_po fingers in series, and a channel carries two muxes, so the extracted netlist holds
288 resistor devices of the kit's model (each two resistors and two capacitor subcircuits)
where the schematic held 48. A mux drawn with each resistor as one bent device, which LVS takes
as one, is the next step towards 40 minutes; the aim of 30 needs about 70% of run L's
simulation.

## Measured with the lean benches

Run J, `.ci/run` on a clean clone with an empty HOME on 8 cores with nothing else running
(2026-12-25), on the commit that gave the comparator's block deck its gated ring, was green and
took 2 321 s (38.7 min). Beside it ran only editing and a few single-core runs of Magic and
ngspice on small blocks, each of seconds. `signoff run signoff/baize.toml` ended SIGNOFF OPEN with sampler_stress
and mux_stress (out of reach as recorded) and the listed miss in `signoff/pending`, its four
planted faults caught, and `cmp.toml`, `core.toml`, `isrc.toml`, `refz.toml` and `vth.toml`
each ended SIGNOFF PASS. The plan's 40 minutes are met, and the aim of 30 is missed by 8.7.

| part | minutes |
|---|---|
| installs, `make` (netlists, layouts, logic, flow) and the own tests | 2.5 |
| `signoff run signoff/baize.toml`, its rows | 32.1 |
| its four planted faults | 3.0 |
| `cmp.toml`, `core.toml`, `isrc.toml`, `refz.toml`, `vth.toml` | 1.2 |
| all | 38.7 |

The rows by bench, from `python3 tools/bench_time.py build/signoff/baize/spec` on that run's
folders. A run's minutes are the wall time of its ngspice runs added up, under the load of the
others (8.8 simulations at a time on average, 283.1 minutes over 32.1).

| bench | runs | minutes of simulation | longest run | its minutes |
|---|---|---|---|---|
| trip | 11 | 69.8 | ss_cold | 6.6 |
| scan | 14 | 47.0 | ss_cold, 8 pF, sample 5 | 3.7 |
| model | 3 | 32.0 | ff_hot | 6.3 |
| trip_drift | 3 | 26.4 | ss_cold | 10.2 |
| carry | 2 | 19.9 | ss_cold | 7.0 |
| wake_faults | 9 | 19.6 | ff_hot, case 2 | 2.5 |
| decide | 12 | 16.3 | ss_cold, 5 pF, 400 kOhm | 1.6 |
| cmp_offset, isrc_step, core_offset | 90 | 20.6 | | 0.4 |
| trip_range | 2 | 9.2 | ss_cold, 1.98 V | 4.9 |
| ref_start, model_params, pd, clamp_leak | 15 | 14.8 | ref_start, ff_hot | 1.8 |
| the other 12 benches | 28 | 7.6 | sample_err, tt | 0.7 |
| all | 189 | 283.1 | | |

Against run H the rows fell from 51.8 to 32.1 minutes and the simulation from 471.7 to 283.1
minutes. The longest run is a drift chain at ss_cold, 10.2 minutes, so no run of a bench took
over 15 minutes. The decks' windows close at the latch's decision, the comparator's block deck
steps at up to 50 ns outside its ring, the power-down deck at up to 50 ns, and the carry-over
searches are guided by the held margins. The slowest decision that any whole-channel run
printed was 47.7 ns (the carry-over bench at ss_cold, e0's own search), the largest step in a
window 0.480 ns, and no latch was left undecided (224 runs). Every figure of the README's
tables of results was the same in run J but two: trip_flows_held_alike at ss_cold (-0.0080%
where the README gave -0.0083%) and mux_open_high (1.41 at ss_cold, 1.51 at tt and 1.46 at
ff_hot, where it gave 1.42, 1.53 and 1.84). The model's comparator offset moved with its block
deck's step (above), and the model's agreement did not.

Reaching 30 minutes needs about 75% of this simulation. The trip chains are still the largest
part, and a stored-code wake spends most of its points on the host clock's edges.

## Windows that close at the decision

The fine window now opens only at a rising strobe edge, where the StrongARM evaluates, and
closes as soon as the latch's op and on have parted by half the supply, or after 100 ns at
most (`benches/strobe_steps.inc`). The falling edge only resets the latch and gets no window,
and once op and on have parted the decision cannot turn. Every deck and `benches/chanrun.py`
check the step over that same span, from the rising edge to the decision
(`benches/strobe_check.ctl`), and a latch that has not parted within 100 ns, or before the run
ends, fails the run as before.

`make step-record` (`benches/step_record.toml`, outside CI) compares the decks' steps with the
finer ones that they replaced: a 10 ns step outside the windows and the full 100 ns window after
both strobe edges. Its run of 2026-12-25, on the five drawn blocks extracted and the other
leaves' schematics, at 141 kOhm and 7 pF:

| corner | code | held voltage moved, calibrated / stored-code wake | points, calibrated / stored-code | largest step in a window |
|---|---|---|---|---|
| tt | 12 | -0.025 / +0.002 mV | 6 667 (43%) / 2 186 (49%) | 0.472 ns |
| ss_cold | 14 | -0.024 / +0.002 mV | 7 052 (46%) / 2 221 (50%) | 0.467 ns |
| ff_hot | 9 | -0.027 / +0.003 mV | 6 416 (41%) / 2 125 (48%) | 0.466 ns |

The percentages are of the reference's points. Codes and decisions were the same in every pair.
Against the decks as they stood in run H (50 ns outside, 100 ns after both edges), a calibrated
wake at tt fell from 11 790 points to 6 667 and from 101 s to 64 s of one core with nothing else
running, a stored-code wake from 3 032 points to 2 186 and from 34 s to 23 s (`signoff sim` of
a single wake, 2026-12-25).

What a wake's points now go to, from the time points of that stored-code wake at tt: the host
clock's edges take 14 points each (a breakpoint at both ends of each 2 ns ramp, ngspice cutting
the step to a tenth after each and letting it double from there to 50 ns), 68 points a
microsecond through the whole wake, some 1 460 of its 2 186; the other 730 or so go to the
wake's start, the drive, the sampling and the window after the strobe. A clock of smooth edges without
breakpoints (a tanh of a sine) took 1 267 points but 30 s against 23, since ngspice then
rejected steps at each edge, and moved the valid edge by 38 ns; it was not used.

The carry-over bench bisects to a tenth of a percent, which from a trip 1.7% off Rref took
twelve scan wakes a search. Its searches now also read the held voltage less the threshold at
each decided point and decide next just past the zero that the margins point to, and just
either side of it once a bracket is wider than four times the tolerance; the decisions alone
set the bracket and the comparator's offset moves the trip off that zero, so bisection takes
over where a probe halves nothing (`bisect_trip` in `benches/chanrun.py`; its tests take six
decisions where bisection takes twelve for a trip 1.7% off, and give the decisions' trip with
offsets of -20 to +20 mV). In `signoff sim` of the bench at ss_cold (2026-12-25) each search
took six wakes, as bisection would have, since e0's trip lay only 0.25% above Rref; the
comparator's systematic offset there read +0.31 to +0.56 mV on e0 and +0.38 to +0.63 mV on
e1, and carry_pct was +0.0998% as in run H. The trip, drift and model chains, at half a
percent, bisect as before: there the margins save nothing on average.

The power-down deck took a 10 ns step through its 48 us powered down, 5 273 points; at most
50 ns a step it takes 1 221, and at tt and 85 C its run fell from 176 s to 76 s with i_na at
3.38705 nA against 3.38974 (`signoff sim`, 2026-12-25).

## The comparator's block deck

The model's comparator deck (`benches/model_blocks/cmp.sp`) bisects the input that the latch
reads as the threshold in thirteen transient runs of 1.7 us. It held 0.5 ns a step through all
of each run. It now carries the gated ring of the whole-channel decks, from just before the held
voltage is read until the latch's op and on have parted by half the supply, and takes up to
50 ns a step outside it. In `signoff sim signoff/baize.toml model_params` (2026-12-25, the five
drawn blocks extracted) a run took about 410 points against 3 400, the largest step in the ring's
window was 0.45 to 0.47 ns, the deck took 45 s against 130 s of one core at tt, and the bench's
three corners side by side took 78 s of wall time. A plain pulse source in place of the ring did
not hold the step (`failures/cmp-block-deck-pulse-ring.md`).

The comparator's offset moved with it:

| deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 ns a step throughout, no ring (before) | -0.016 mV | +0.425 mV | -0.551 mV |
| ring, up to 50 ns outside it (now) | +0.140 mV | +0.466 mV | -0.628 mV |

At tt the same decks run by hand from that bench's folder tell which is converged: the ring's
deck gave +0.1397 mV with a 0.2 ns ring period, +0.1393 mV with 0.5 ns a step throughout and
+0.1392 mV with 0.1 ns throughout; the former deck gave -0.0163 mV at 0.5 ns and +0.1391 mV at
0.1 ns. The former figure was the step's, by 0.155 mV, about four of the bisection's 0.04 mV
steps; the threshold (vth_ratio 0.19473, 0.19472, 0.19479) did not move.

The comparator's mismatch deck (`benches/cmp_offset.sp`, 30 samples of the same bisection)
carries the same ring since. A sample at tt without mismatch took 6.5 s against 20.8 s
(`signoff sim signoff/baize.toml cmp_offset --corner tt --samples 0 -j 1`, 2026-12-25), with
the offset at +0.652 mV against +0.593 mV, and the 30 samples gave cmp_offset_mismatch from
-18.9 to +21.5 mV (3 sigma about the mean) against -19.4 to +22.2 mV in run J, limit +-25 mV.

## Measured with the compact comparator

Run H, `.ci/run` on a clean clone with an empty HOME on 8 cores (2026-12-24), on the commit that
drew the comparator compact, set the fine window to 100 ns and added the compliance clamps, was
green and took 3 565 s (59 min). A trip chain of another checkout ran beside it for its first
15 minutes, otherwise nothing else ran. The aim of 30 minutes and the 40 minutes of the lean-bench
plan are missed; CI's limit of 120 minutes is kept.

| part | minutes |
|---|---|
| installs, `make` (netlists, layouts, logic, flow) and the own tests | 1.9 |
| `signoff run signoff/baize.toml`, its rows | 51.8 |
| its four planted faults | 4.7 |
| `cmp.toml`, `core.toml`, `isrc.toml`, `refz.toml`, `vth.toml` | 1.0 |
| all | 59.4 |

The rows by bench, from `python3 tools/bench_time.py build/signoff/baize/spec` on that run's
folders. A run's minutes are the wall time of each of its ngspice runs, added up, so the
agreement wakes, the model's second chain and the carry-over bench's two searches each count
while they run beside the others. The rows ran 9.1 simulations at a time on average (471.7
minutes over 51.8), more than the 8 cores, so these are minutes under load and over the CPU that
they took; the CPU itself was not counted.

| bench | runs | minutes of simulation | longest run | its minutes | started, ended (minutes into CI) |
|---|---|---|---|---|---|
| trip | 11 | 122.5 | tt | 11.9 | 4.8, 24.5 |
| scan | 14 | 80.3 | tt, 5 pF | 6.9 | 26.5, 44.7 |
| model | 3 | 58.0 | ff_hot | 11.6 | 17.8, 31.3 |
| trip_drift | 3 | 42.7 | ff_hot | 16.2 | 21.0, 37.3 |
| carry | 2 | 36.5 | ss_cold | 12.3 | 38.5, 51.4 |
| wake_faults | 9 | 34.5 | tt, case 2 | 4.9 | 44.1, 52.6 |
| decide | 12 | 31.6 | tt, 8 pF, 400 kOhm | 2.8 | 2.1, 7.4 |
| trip_range | 2 | 17.2 | ss_cold, 1.98 V | 9.2 | 23.4, 32.6 |
| pd | 3 | 13.1 | tt, 85 C | 4.4 | 16.6, 21.1 |
| model_params | 3 | 10.5 | ff_hot | 4.0 | 42.0, 47.2 |
| cmp_offset, isrc_step, core_offset | 90 | 14.0 | | 0.3 | 50.1, 53.0 |
| the other 15 benches | 43 | 11.4 | ref_start, ff_hot | 1.1 | |
| all | 189 | 471.7 | | | |

The rows took 51.8 minutes against 77 in run F. The trip bench fell from 15 300 core-seconds
(255 minutes) to 122.5 minutes: at tt a calibrated wake now takes 11 790 points and a
stored-code wake 3 023, against 23 440 and 5 721 in the profile with the 240 ns window, and the
mismatch and range chains leave out the flows' agreement. The slowest decision that any
whole-channel run printed was 47.7 ns (the carry-over bench at ss_cold, e0's own search), 2.1
times inside the window; the largest step in a window was 0.480 ns, and no latch was left
undecided (224 runs).

Not met: one run over 15 minutes (trip_drift at ff_hot, 16.2), and 30 minutes in all. The rows'
tail is the carry-over bench, which starts after the scan runs, 38.5 minutes in. Reaching 30
minutes needs about 230 minutes of simulation at this load, half of run H's.

Run I, the next `.ci/run` on a clean clone (2026-12-24), tried the drift bench's four conditions
side by side, each in a folder of its own, and the carry-over searches listed ahead of the scan
runs. Alone, a drift chain at ff_hot took 4.2 minutes that way (`signoff sim`). Under full load
it made CI slower: the machine carried up to 20 simulations at a time, and 52 minutes into the
rows the longest runs were 17.2 minutes for a drift chain, 21.2 for the model at ff_hot, 18.2 for
a range chain and 15.1 for a carry-over search, against 16.2, 11.6, 9.2 and 12.3 in run H. Run I
was green but took 3 801 s (63 min), its rows 3 397 s against 3 108. Both changes were taken back, so the benches are those of run H. Running
more wakes side by side helps only where cores stand idle, and run H's rows already ran 9.1
simulations at a time on average. What is left to try is less simulation: a trip
search that interpolates on the held margin, which would save two or three stored-code wakes a
chain, and a calibration that starts nearer its code. Running a chain's wakes in one ngspice was measured to
save 2.5% and is not used (`failures/wake-chain-one-ngspice.md`).

## Lean benches

Each run now simulates only the wakes whose figures its rows read. The trip bench's corner runs
keep the flows' agreement (two calibrated and two stored-code wakes), and its eight mismatch
runs, which signoff starts with a seed, leave it out. The two range rows read a bench of their
own, `trip_range` (`benches/trip.py --range`), which leaves it out too, and are listed with the
scan and carry-over benches ahead of the shorter benches in `signoff/baize.toml`.

The whole-channel wakes of the command benches take at most 50 ns a step outside the fine
windows, where they took 10 ns (the plain decks already ran at 50 ns). `make step-record`
compares both on the same sources. Its run of 2026-12-24 on the five drawn blocks extracted,
at 141 kOhm and 7 pF, was made while the decks' fine window was 240 ns, in both wakes of each
pair:

| corner | code | held voltage moved, calibrated / stored-code wake | points, calibrated / stored-code | largest step in a window |
|---|---|---|---|---|
| tt | 12 | -0.024 / +0.004 mV | 84% / 75% | 0.480 ns |
| ss_cold | 14 | -0.023 / +0.003 mV | 84% / 75% | 0.480 ns |
| ff_hot | 9 | -0.028 / +0.004 mV | 84% / 75% | 0.478 ns |

Codes and decisions were the same in every pair. A stored-code wake at tt with a longer ring
period gave 3 906 points for 1.1 ns and 3 745 for 1.2 ns against 4 318 for 0.9 ns, but its
largest step in a window was 0.585 and 0.639 ns, over the 0.5 ns that the decks check, so the
ring stays at 0.9 ns.

Fewer points a toggle are not to be had from the ring. Each toggle is a breakpoint, and
ngspice's transient loop cuts the first step after a breakpoint to a tenth of the smaller of
the step before it and the time to the next breakpoint, then lets the step grow about twofold a
point. A 0.9 ns period thus takes steps of about 0.09, 0.18, 0.36 and the rest, 4.4 points a
toggle on average, and a longer period brings the largest step over 0.5 ns, as above. A
shorter window, from a faster comparator, is what cuts these points.

The fine window is 100 ns, about two and a half times the compact comparator's slowest decision
of a 1 mV input (39.6 ns at ss_cold, extracted), where it was 240 ns for the first layout
(162 ns). Every deck checks the step over the same window as the ring forces
(`benches/strobe_check.ctl`), fails a run in which the latch's op and on have not parted by half
the supply when the window closes, and prints the slowest decision it saw (t_dec_ns).

A clean-clone `.ci/run` of 2026-12-24 (run G) on the lean benches with a 300 ns window failed on
one trip chain, the bracket reversal of mismatch sample 1 (`failures/trip-bracket-reversal-sub-mv.md`).
Its rows of `signoff/baize.toml` took 6 395 s (107 min), with up to three other simulations of
this work beside signoff's eight workers from about 15 to 65 minutes into the rows, so it is not
a measure of the benches alone. The whole-channel wakes ran about 1.5 times as long as in run F
(a decide run 5 min against 3.2), before any other simulation was started beside them. In it
every latch had decided inside its window (unresolved = 0 in every deck and wake), and the trip
chains took 23 to 24 minutes at the corners and 10 to 14 minutes in the mismatch samples under
that load; the stored-code drift chains, then listed late, started 80 minutes into the rows.
The window went back to 240 ns and the drift chains were listed ahead of the range, scan and
carry-over runs after it.

The wakes of a chain in one ngspice were tried (`failures/wake-chain-one-ngspice.md`). Once
ngspice's Verilator shim was rebuilt so that it forgets the last run's outputs, a second wake in
one ngspice gave exactly the figures of a fresh run, but a trip chain at tt took 15.9 minutes
against 16.3 as separate runs, since reading and expanding the netlist costs 1.3 to 3.2 s a run.
The benches keep a fresh ngspice a wake. A search that interpolates on the held margin was not
tried.

## Measured with the scan mode

The first `.ci/run` on a clean clone after the scan mode was built (2026-12-23) failed: its rows
of `signoff/baize.toml` took 6 129 s (102 min), and three trip_mismatch chains ran past
signoff's 30 minutes (`failures/ci-trip-chains-time-out.md`). Each trip chain was 16 wakes and
took 25 to 27 minutes under full load. Core-seconds of that run by bench, from the run
folders' file times under full load: trip 19 900, scan 5 450, model 3 510, trip_drift 2 820,
carry 2 650, decide 2 320, wake_faults 2 240, pd 1 130, the block benches and mismatch samples
about 2 600: about 700 core-minutes in all.

The searches now start from a guess and step out in doubling steps (five or six stored-code
wakes a trip in place of eleven), the whole-channel decks use the KLU solver, and the
stored-code wakes stop 0.55 us after their figures are read. Run F, `.ci/run` on a clean
clone on 8 cores with nothing else running (2026-12-23), took 5 110 s (85 min) in all: the rows of
`signoff/baize.toml` 4 602 s (77 min), its four planted faults 313 s, `make` with the own tests
about 100 s, and the five drawn blocks' own configurations about 95 s, each ending SIGNOFF PASS. Core-seconds by bench in that run: trip
15 300, scan 4 890, model 2 500, trip_drift 2 590, decide 2 310, wake_faults 2 090, carry
1 480, pd 620, the rest about 2 700: about 580 core-minutes.

The aim of 30 minutes is missed by 55 minutes; the limit of 120 minutes is kept. A trip chain is
now 20 to 23 minutes under full load, three calibrated wakes of about 200 to 260 s each (the
calibration and the flows' agreement) and six stored-code wakes of about 55 s. The run's
tail is its order: the two range rows' trip chains and the carry-over bench are listed late
in `signoff/baize.toml`, started 50 and 65 minutes into the rows and ran with few other
simulations beside them. Listing the long chains first is the next step towards the aim.

The mux made every whole-channel run slower. The same 24 us stored-code wake at tt took 25.1 s
of CPU without the mux and 42.3 s with it, run side by side (2026-12-23), with the same 6 257 and
6 290 time points, so the extra time is the evaluation of the added devices (two baize_mux of
56 transistors each, 16 more isolation cells and 15 more output buffers of the logic), not a
smaller step. Replacing the mux's res_high_po and MIM devices by ideal ones changed nothing
(42.5 s). The scan benches were kept short: the carry-over bench bisects in stored-code scan
wakes that stop after the electrode in question (22.5 or 29.5 us), its two bisections run side
by side, the scan mismatch row runs one Cox, and the scan wake runs once a corner and Cox.

## Measured with the five blocks drawn

`.ci/run` on a clean clone, on 8 cores with nothing else running, after the charge source,
comparator, reference and divider were drawn (2026-12-23), took 2 687 s (45 min) to the end of
`signoff run signoff/baize.toml`: its rows took 2 345 s and its four planted faults 245 s, and
`make` with the own tests about 95 s. That run stopped there, on two rows that are now in
`signoff/pending`, so it did not go on to the five drawn blocks' own configurations, which take
under a minute each when run alone (`signoff run signoff/isrc.toml` 30 s). The whole run is
about 50 minutes, so the aim of 30 minutes is missed, with 70 minutes of CI's 120 to spare.

The run grew by about 20 minutes over the run with only the core drawn. Two changes account for
it and were not measured apart: every whole-channel bench now simulates the extracted charge
source (196 transistors and 3.4 pF of wiring in 856 capacitors) and comparator, and the
step is held under 0.5 ns for 240 ns after each strobe edge in place of 50 ns, because the
drawn comparator decides in up to 162 ns (`doc/failures/cmp-drawn-decision-time.md`). The trip
chains are still the long pole. A denser comparator, which would allow the shorter window
again, is the first way back towards 30 minutes.

## Measured with only the core drawn

`.ci/run` on a clean clone, on 8 cores with nothing else running, took 1 443 s (24 min) in all
(2026-12-23, with the model, the flow and the buffer's input pair at L = 5). Of that, `make` took
about 80 s (most of it the flow, on two cores), the own tests 13 s,
`signoff run signoff/baize.toml` 1 225 s for its rows and 95 s for its three planted faults, and
`signoff run signoff/core.toml` about 30 s. The aim of 30 minutes is met. The run before it, on the commit before, failed only where
the logic fault's build ran the committed cell view's check, and gave the same figure in every row.

Each bench's runs in that sign-off run, from the run folders' file times (8 runs side by side
for most of the run, so these are times under full load):

| bench | runs (corners x parameters x samples) | mean a run | total |
|---|---|---|---|
| trip | 3 corners + 8 samples + 2 range rows = 13 chains of about 18 wakes | 6.6 min a chain | 86 min |
| model | 3 corners, 21 wakes each with two chains side by side, and the block decks | 5.5 min | 16 min |
| trip_drift | 3 corners, about 14 wakes each | 4.2 min | 13 min |
| wake_faults | 3 x 3 cases | 67 s | 10 min |
| decide | 3 x 4 | 40 s | 8 min |
| cmp_offset, core_offset, isrc_step | 30 samples each | 6 to 11 s | 12 min |
| pd | 3 | 51 s | 2.5 min |
| ref_start | 3 | 50 s | 2.5 min |
| sample_err, droop, stress, ota_ac, isrc_dc, cmp_tran | 2 to 4 each | 1 to 25 s | 4 min |
| logic_tb, logic_reset, logic_wake, flow | 1 each, no corner | under 1 s | 0 min |
| all | | | about 155 core-minutes |

The model bench's second chain runs beside signoff's own eight workers, so the machine carried
up to ten simulations at a time while it ran.

Earlier runs on another machine of the same kind (8 cores) took 3 502 s and 3 440 s for a
project without the model and the flow, and their runs were about three times as long (a trip
chain 21.5 minutes, a decide run 132 s). Whether the machine or its load made the difference
was not measured.

The trip chains are the long pole. Each chain is a sequence of wakes, so the run cannot end
before the last of the 13 chains.

## Simulator rate

A 58 us wake of the whole channel (decide) took 40 s under full load in the run above, about
0.7 s a simulated microsecond (2.3 s on the machine of the earlier runs). The first whole
sign-off run (2026-12-22, schematic core, a 10 to 50 ns step through the strobes) took 54 s a
wake on that machine. Since then the whole-channel decks hold the step under 0.5 ns through each
strobe's regeneration, which added about 21% to a wake on its own (measured on the schematic),
and every bench places the extracted core.
