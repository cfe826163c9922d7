# CI time

CI builds everything with `make` (xschem netlists, the Verilator library, synthesis, the logic
through the stock OpenROAD flow, the Icarus benches of the logic and the drawn core), runs the
project's own tests, then `signoff run signoff/baize.toml` and `signoff run signoff/core.toml`.
The aim is 30 minutes on 8 cores (design review R8). The limit of CI is 120 minutes.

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
