# CI time

CI builds everything (`make`, about a minute: xschem netlists, the Verilator library, synthesis
and the Icarus benches of the logic), runs the project's own tests (seconds) and then
`signoff run signoff/baize.toml`, which runs every bench of every row at its corners and
samples. The aim is 30 minutes on 8 cores (design review R8).

## Simulator rate, measured

The whole channel at tt (transistors, the logic in d_cosim, one ngspice thread a run): a 58 us
wake (decide) took 54 s of wall time on average over the 12 decide runs of the first whole
sign-off run, with 4 to 8 other simulations on the machine's 8 cores: about 0.93 s a simulated
microsecond. A stored-code wake of the trip bench (24 us) took about 25 s. On the machine with
nothing else running, `make demo` ran the four tt wakes side by side in 23 s of wall time and
88 s of user time: about 22 s a wake, 0.38 s a simulated microsecond.

## Budget: each bench's runs x length

Wall time of each run, read from the run folders' file times of that first whole run (8 cores,
other work on the machine at the same time, so these are upper figures):

| bench | runs (corners x parameters x samples) | simulated per run | mean a run | total |
|---|---|---|---|---|
| decide | 3 x 4 | 58 us, whole channel | 54 s | 10.7 min |
| wake_faults | 3 x 3 cases | 80 us, whole channel | 56 s | 8.4 min |
| trip | 3 corners + 8 samples + 2 range rows = 13 chains | 1 calibrated wake (58 us) + rref + about 11 stored-code wakes (24 us) | 5.1 min a chain | 66.6 min |
| trip_drift | 1 (tt) | 1 calibrated wake + 8 stored-code wakes + 3 rref | 2.8 min | 2.7 min |
| pd | 3 (at 85 C) | 10 us, whole channel with the logic as kit cells | 78 s | 3.9 min |
| ref_start | 3 | 70 us + 40 us of bias, isrc, refz and core | 26 s | 1.3 min |
| sample_err, droop, ota_ac, stress, isrc_dc, cmp_tran | 3 each (stress 1) | block runs | 1 to 27 s | 3 min |
| logic_tb, logic_reset | 1 each, no corner | Icarus | 1 s | 0 min |
| all | | | | about 97 core-minutes |

That whole sign-off run took 13 min 50 s of wall time (79 min of user time); `.ci/run` on a
clean clone, with the machine otherwise idle, took 623 s in all, build and tests included. signoff runs
the benches' runs side by side. The trip chains are the long pole: each is sequential (about 5 min),
so the run cannot end before the last chain that starts. On a 2-core machine the same work
would take about 50 minutes, inside CI's limit of 120 minutes.

`.ci/run` prints its own elapsed time at the end, to compare with these figures.
