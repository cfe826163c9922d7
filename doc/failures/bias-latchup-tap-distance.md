# baize_bias: diffusion too far from its tap

**Seen.** `signoff run signoff/bias.toml` (2026-12-25) failed DRC on Magic's latch-up rules: 11
places where pdiff lay over 15 um from an n-tap (LU.3) and 7 where ndiff lay over 15 um from a
p-tap (LU.2), in the middle of the nfet mirror's row and of the start-up stacks.

**Cause.** The strips had a tap at each end only, and their islands ran up to 34 um long.

**Fix.** A tap beside every island. The pfet mirror's islands hold two devices each and the
start-up pull-up stands as three stacks of two, so no island is longer than about 21 um.

**Result.** DRC clean in KLayout and Magic, the block 85.9 x 39.7 um against 82.3 x 39.7 um, and
`signoff run signoff/bias.toml` ended SIGNOFF PASS.
