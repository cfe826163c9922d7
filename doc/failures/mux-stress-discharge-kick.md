# baize_mux stress: the discharge edge pushed the pfet gates' driver below vss

**Seen.** Second form of the drive stage: gn from the select through an rc, and a stiff inverter
(nfet W=1, hvt pfet W=2) driving the pfet gates and the hold (gp) directly, loaded with 0.2 pF. In
the stress bench at vdd 1.98 V the worst device at the discharge edge was the inverter's pfet,
1.98118 V at ff_hot and 1.98090 V at ss_cold, within 0.3 ns of dis rising.

**Cause.** When dis rises, fel falls by more than 1 V within a nanosecond while the electrode
still holds its charge, and then follows the electrode down. The selected force pfet is fully on,
and its gate-to-channel capacitance pulls gp below vss faster than the inverter's nfet can hold
it. gp was the inverter's own output, so the inverter's pfet, whose source is at vdd, saw vdd plus
the dip.

**Fix.** A 199 kOhm resistor (RS) between the inverter and gp, with gp's 0.2 pF on the gp side.
The dip now lands on gp (7.6 mV below vss at ff_hot), which carries only the force and sense
pfets' gates and the hold, and reaches the inverter through RS as a current of some tens of nA.
The worst device at the discharge edge fell to 1.98010 V at ff_hot and 1.98007 V at ss_cold. That
is the inverter's nfet as the next select rises, because the first steps of the input rc still
couple through the inverter's gate-drain capacitance. The dip's tail through RS takes the
inverter's pfet to 1.98006 V, and fel's rise under the idle force pfets, coupled onto gp, takes
the holds to 1.98003 V. This form is kept. The row is still missed, for a reason outside the drive
stage (mux-stress-fel-dip.md).
