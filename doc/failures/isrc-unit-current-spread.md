# baize_bias and baize_isrc: the unit current's spread used up the trim range

**Seen.** `isrc_step` at tt over 30 fixed seeds (schematic): the unit current Iu spread with
sigma/mean = 6.1% (71.0 to 88.4 nA). At the trim range's low end (N = 25.53 needed at ff, 85 C,
1.62 V, 4.03 codes above the range's end at N0 + 0.5 = 21.5), 3 sigma of that spread is 4.6
codes by itself. A channel with a high Iu at that corner would need a code below 0, keep code 0
and trip low by the difference.

**Cause.** The unit current passes through four mirrors before it reaches the units: the beta
multiplier's pair and its pfet mirror, the bias output mirror (MPC against MP2), the charge
source's nfet mirror (7 units into 2) and its pfet reference (4 units). All were small devices
(4 to 16 um2) in or near weak inversion, where a few mV of threshold mismatch moves the current
by several percent. That mismatch moves every unit at once, so calibration removes it only while
the code the reference needs stays inside the range.

**Fix.** Four times the area in the bias (MN1, MN2, MSD W=16 L=4; MP1, MP2, MPC, MPO W=4 L=8)
and in the charge source's nfet mirror (W=2 L=8), and the pfet reference doubled to 8 units fed
by 4 nfet units (612 nA, its switch and cascode W=8). Each mirror keeps one geometry for all its
devices, so no ratio moves with the model bins. Over the same 30 seeds: 4.2% with the nfet
mirror and the bias pfets alone, 3.7% with the reference doubled, 3.35% with the beta
multiplier's pair as well, against the 3.9% that the row `trim_unit_spread` allows. The mean
unit current at tt moved from 78.1 to 76.2 nA (the larger devices sit in other model bins),
which moves the needed N up by about 2.4% at every corner. The extra reference current costs
0.55 uW at tt.
