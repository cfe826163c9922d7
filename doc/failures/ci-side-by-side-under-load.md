# CI: more wakes side by side made the sign-off run slower

**Seen.** Run I (`.ci/run` on a clean clone, 2026-12-24) ran the stored-code drift bench's four
conditions side by side, each in a folder of its own, and listed the carry-over searches ahead of
the scan runs. It was green but took 3 801 s against run H's 3 565 s, and its rows 3 397 s against
3 108 s. The longest runs grew: 21.2 minutes for the model at ff_hot (11.6 in run H), 17.2 for a
drift chain (16.2), 18.2 for a range chain (9.2). Alone, the side-by-side drift chain at ff_hot
took 4.2 minutes.

**Cause.** signoff already keeps eight runs going, and run H's rows ran 9.1 simulations at a
time on average. Three drift runs of four wakes each raised the load average to about 20 at times,
so every run beside them slowed by the same share and the long chains ended later.

**Fix.** Both changes were taken back; the benches are those of run H. Wakes run side by side
only where a bench has few runs (the trip bench's corner agreement, the carry-over searches, the
model's two chains). Less simulation, not more parallel simulation, is what shortens CI
(`doc/ci-time.md`).
