# The wake reset released before the gated rail was up

**Seen:** a transient of baize_pwr alone at tt (en rising at 1 us, a 900 kOhm load on vdd_d
standing in for the logic's mean current): iso_n rose 3.5 ns after en, but vdd_d reached 90% of
vdd only at 4.6 ns. The logic's reset would have been released on a rail still rising, the
failure that the design review's finding R1 warns of.

**Cause:** the detector (a NAND of en and vdd_d) switched near half of vdd (its nfet was L=2
against a 1 um pfet), and the three inverters after it added under a nanosecond.

**Fix:** the detector's nfet at L=4 against a 2 um pfet (threshold near 0.75 vdd), and an
asymmetric delay: the first inverter's pull-up is weak (L=4) into a 0.2 pF MIM, so iso_n rises
about 55 to 75 ns after en (vdd_d is at 90% after about 5 ns) and still falls within 3 ns of en
falling. Same transient after the fix: iso_n at 73 ns (tt), 56 ns (ff, 85 C, 1.98 V).
