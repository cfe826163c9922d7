# baize_mux stress, first cut: a weak second inverter undershot below vss

**Seen.** First cut of the drive stage, as planned: the select through an rc (199 kOhm, 0.4 pF)
into an inverter (nfet W=1, hvt pfet W=2) whose output drove the pfet gates and the hold (gp,
loaded with 0.2 pF), and from gp a weak inverter (W=0.42, L=1, both devices) loaded with 0.2 pF
for the nfet gates (gn). In the stress bench at vdd 1.98 V the worst device reached 1.98358 V at
ff_hot and 1.98374 V at ss_cold, the weak inverter's pfet (mgp) 40 to 70 ns after the next select
rose.

**Cause.** The first inverter switches gp in a few ns once its slow input crosses the threshold,
so the weak inverter sees a fast input edge. Its long channel has a large gate-drain capacitance
and a high on-resistance, so that edge pushes gn beyond the rail it is held at (the failure of the
long-channel delay inverters in the sampling switch, seen again). The first inverter's own output
also left the rails at the discharge edge (1.9812 V, see mux-stress-discharge-kick.md).

**Fix.** gn is no longer driven by a transistor. It is the select itself through its own rc (199
kOhm, 0.2 pF), so gn carries only the nfets' gates, none of which has a source on a rail. With
that change the worst device at the discharge edge fell to 1.98118 V at ff_hot and 1.98090 V at
ss_cold.

The figures of this note and of mux-stress-discharge-kick.md for the earlier forms come from the
stress bench's deck, run in ngspice with each form's netlist in place of the mux's and read by
benches/stress_post.py. The mux's figures at the discharge edge are taken between 4.9 and 5.5 us
and between 10.9 and 11.5 us of that run.
