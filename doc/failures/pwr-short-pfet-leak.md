# A minimum-length pfet leaked 114 nA in power-down

**Seen:** baize_pwr alone at ff, 85 C, 1.98 V, powered down: 97 nA from the supply, half of the
whole channel's 200 nA limit, for a block budgeted at a few nA.

**Cause:** the last inverter's pfet (W=2, L=0.15) is off in power-down with the full supply
across it. Single-device runs at that corner (W=1, Vgs=0, Vds=1.98 V) gave these off-currents:
pfet_01v8 57 nA at L=0.15, 1.4 nA at L=0.18, 2.4 pA at L=0.35; pfet_01v8_hvt 0.09 nA at
L=0.15; pfet_01v8_lvt 410 nA at L=0.35 and 6 nA at L=1; nfet_01v8 0.05 nA and nfet_01v8_lvt
0.43 nA at L=0.15.

**Fix:** that pfet at L=0.35 (W=3 to keep its drive); the header was already hvt. The block
then draws 0.1 nA in power-down at that corner. Rule kept for every block: a pfet that is off
in power-down with the supply across it is hvt or at least 0.35 um long.
