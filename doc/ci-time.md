# CI time

CI builds everything with `make` (xschem netlists, the Verilator library, synthesis, the Icarus
benches of the logic and the drawn core, about half a minute), runs the project's own tests
(seconds), then `signoff run signoff/baize.toml` and `signoff run signoff/core.toml`. The
aim is 30 minutes on 8 cores (design review R8). The limit of CI is 120 minutes.

`make` now takes the logic through the stock OpenROAD flow as well. Alone on the machine the
flow took 87 s on its two cores, 23 s of them in the detailed router (`make flow`,
2026-12-23), and the benches `flow` and `logic_wake` then take under a second each. This is
not yet measured in a whole CI run.

## Measured

`.ci/run` on a clean clone, on 8 cores with nothing else running, took 3 502 s (58 min) in all
(2026-12-23). Of that, `signoff run signoff/baize.toml` took 3 346 s for its rows and 91 s for
its planted fault, and `signoff run signoff/core.toml` took about 50 s. The aim of 30 minutes
is missed by a factor of two. A second run on a clean clone later the same day, after the
benches' measures gained their tests and trip_drift its single loop, took 3 440 s and gave the
same figures.

Each bench's runs in that sign-off run, from the run folders' file times (8 runs side by side
for most of the run, so these are times under full load):

| bench | runs (corners x parameters x samples) | mean a run | total |
|---|---|---|---|
| trip | 3 corners + 8 samples + 2 range rows = 13 chains of about 18 wakes | 21.5 min a chain | 280 min |
| trip_drift | 3 corners, about 14 wakes each | 14.5 min | 44 min |
| decide | 3 x 4 | 132 s | 26 min |
| wake_faults | 3 x 3 cases | 173 s | 26 min |
| cmp_offset, core_offset, isrc_step | 30 samples each | 16 to 22 s | 28 min |
| pd | 3 | 153 s | 8 min |
| ref_start | 3 | 158 s | 8 min |
| sample_err, droop, stress, ota_ac, isrc_dc, cmp_tran | 2 to 4 each | 2 to 84 s | 11 min |
| logic_tb, logic_reset | 1 each, no corner | under 1 s | 0 min |
| all | | | about 430 core-minutes |

The model bench came after that run and is not in the table. Run alone with `signoff sim`, one
corner at a time beside other work, it takes 21 wakes a corner (one calibrated, then two
bisections of ten stored-code wakes at 5 and 8 pF) and its block decks: 4.4 to 5.0 minutes of wall
time with its two chains side by side (`MODEL_JOBS`, 2 by default) and 8.4 to 9.7 minutes of one
core, about 28 core-minutes over the three corners.

The trip chains are the long pole. Each chain is a sequence of wakes, so the run cannot end
before the last of the 13 chains, and with 8 cores two rounds of chains take about 43 minutes
by themselves.

## Simulator rate

A 58 us wake of the whole channel (decide) took 132 s under full load, about 2.3 s a simulated
microsecond. The first whole sign-off run (2026-12-22, schematic core, a 10 to 50 ns step
through the strobes) took 54 s a wake under similar load, and its trip chains 5.1 minutes. Since
then the whole-channel decks hold the step under 0.5 ns through each strobe's regeneration,
which added about 21% to a wake on its own (measured on the schematic), and every bench places
the extracted core. How much of the rest comes from the extracted core and how much from the
load on the machine has not been measured apart.
