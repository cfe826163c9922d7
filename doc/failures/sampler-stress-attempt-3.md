# baize_bsw stress, attempt 3: a longer M6

**Change.** M6, the pfet that pulls z to vdd, lengthened from L = 0.15 to L = 0.5, to weaken the
stage whose edge overshoots.

**Result.** Worse: M6 reached 2.14 V in the stress bench at ff_hot (schematic), against 2.032 V
before the change. The change was taken back. The best figure stayed 2.026 V at ff_hot and
2.023 V at ss_cold on the extracted core, with the input up to vdd - 0.3 V. With the compliance
clamp it is 2.0147 V at ff_hot and 2.0195 V at ss_cold (sampler-stress-attempt-4.md). The row's
record is in `doc/failures/sampler-stress-edges.md`.
