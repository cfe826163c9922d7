# baize_cmp: decisions at a few mV set by the simulator, not by the input

**Seen.** First cut of `baize_cmp` (tail pfet W=2 L=0.15, gate on clkb; input pair W=4 L=0.3),
against `baize_vth` at tt, single strobes with inp - vth from -20 to +20 mV: the answer was
not monotonic in the input (wrong at -5, -2, +2 and +5 mV, right at +-20 mV), and it changed
with the transient's time step.

**Cause.** With the inputs at 0.35 V and the tail switched hard on, the pair ran at about
0.6 to 0.9 V overdrive (gm/I about 2 to 3 /V). The first phase of a StrongARM integrates the
input pair's current difference until the latch devices turn on, so its gain is about
gm/I x |Vtp|: near 1. The reset nfets' gate charge (xp, xn pushed to -0.24 V on the clkb edge)
and the latch's own imbalance then outweighed a few mV of input.

**Fix.** A current-limiting tail: a long pfet (W=0.42 L=8, gate at vss, about 2 uA) in series
with a short switch on clkb, and the pair at W=4 L=0.5 (W/L=8, moderate inversion at 1 uA a
side). The first-phase gain is now about 7; the sweep is monotonic with the switching point
between 0 and +1 mV at tt, and `benches/cmp_tran.sp` decides +-2 mV right. The decision takes
about 17 ns instead of 2 ns, against a 500 ns strobe.
