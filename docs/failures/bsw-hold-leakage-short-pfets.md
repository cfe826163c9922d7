# baize_bsw: 100 nA of power-down current from two short pfets

**Seen.** Core transient at ff_hot with en = 0: 108 nA from vdd (power-down budget of the
core: 35 nA).

**Cause.** Two minimum-length pfets stand off the full supply with Vgs = 0 in hold and in
power-down: Mtop (ctop = vdd against the grounded switch gate) and the pull-up of the first
inverter (MP3). At ff, 85 C a 1 um, L = 0.15 pfet leaks about 50 nA.

**Fix.** Mtop L = 0.5, MP3 W = 0.84, L = 0.35. Core power-down current at ff_hot, from a
transient: 4.3 nA.
