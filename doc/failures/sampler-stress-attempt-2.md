# baize_bsw stress, attempt 2: a longer M8 in the level shifter

**Change.** M8 lengthened from L = 0.5 to L = 1, to slow the edge on z that drives Mtop.

**Result.** Worse: Mtop reached 2.18 V in the stress bench at ff_hot (schematic), against 2.032 V
before the change. The change was taken back. The row's record is in
`doc/failures/sampler-stress-edges.md`.
