# baize_bsw stress, attempt 1: a wider M4 in the pull-down

**Change.** M4, the nfet that pulls the bootstrap cap's bottom plate to vss, widened from 1 um to
2 um, to slow the hold edge and with it the overshoot of the gate-drive nodes.

**Result.** Worse: M6 reached 2.22 V in the stress bench at ff_hot (schematic), against 2.032 V
before the change. The change was taken back. The row's record is in
`doc/failures/sampler-stress-edges.md`.
