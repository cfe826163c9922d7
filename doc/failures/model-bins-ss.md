# Model bins that fail at the ss corner

**Seen.** Runs at ss stopped with BSIM4 "Fatal: Pclm ... is not positive" (and "Dsub is
negative") for two geometries that run at tt and ff: pfet_01v8 W=0.42 L=20 (the bias start-up
pull-up) and pfet_01v8_hvt W=0.42 L=0.5 (the isrc enable pull-ups).

**Cause.** The kit's ss parameter set gives these bins parameters that BSIM4 rejects.

**Fix.** Other geometries: six pfet_01v8 W=0.42 L=10 in series for the start-up pull-up (about the
same current as four of L=20), pfet_01v8_hvt W=0.42 L=1 for the pull-ups. Every geometry in
baize_bias, baize_isrc, baize_cmp and baize_vth has now been run at ss, tt and ff.
