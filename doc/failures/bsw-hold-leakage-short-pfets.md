# baize_bsw: 100 nA of power-down current from two short pfets

**Seen.** Core transient at ff_hot with en = 0: 108 nA from vdd (power-down budget of the
core: 35 nA).

**Cause.** Two minimum-length pfets stand off the full supply with Vgs = 0 in hold and in
power-down: Mtop (ctop = vdd against the grounded switch gate) and the pull-up of the first
inverter (MP3). At ff, 85 C a 1 um, L = 0.15 pfet leaks about 50 nA.

**Fix.** MP3 W = 0.84, L = 0.35; Mtop L = 0.25 (L = 0.5 leaked least, 4.3 nA in all, but its
larger gate-drain capacitance coupled the Z edge onto the floating switch gate and raised the
stress). Core power-down current at ff_hot, from a scratch transient with en low (the bench's
1 uA bias stand-in subtracted): 11.6 nA, against 35 nA in the budget.
