# baize_isrc: the steering edge pulls fref_i and fel below vss while the discharge holds them (open)

**Seen.** A decide run at tt (8 pF, 400 kOhm) with fel and fref_i measured over the wake. At
each release the steering control rises 1.2 ns after dis falls, behind the delay cells, and both
outputs dip while the discharge nfets still hold them:

| release | output | before the slow release | with baize_clamp's rc |
|---|---|---|---|
| calibration (current to fref_i) | fel | -4.16 mV | -0.33 mV |
| calibration | fref_i | -10.8 mV | -5.6 mV |
| decision (current to fel) | fel | -2.24 mV | -0.60 mV |
| decision | fref_i | -44.8 mV | -22.6 mV |

The figures come from copies of the decide deck that signoff wrote (`signoff sim
signoff/baize.toml decide --corner tt`), run in ngspice with measures of v(xch.fel) and
v(xch.fref_i) added, once with the channel as it is and once with the clamp block left out.

**Cause.** With the slow release the discharge nfets are still fully on (their gates at 1.8 V)
when the steering edge arrives, so the remaining dips are coupling through the drawn charge
source, not the release. The output that takes no current dips the most, and fref_i far more
than fel: 22.6 mV through the discharge nfet's resistance (about 1 kOhm) and a 0.5 ns edge
corresponds to about 6 fF from a switched track to fref_i. Which track it is was not established.
The same coupling reaches the discharge gates, now that they are driven through 199 kOhm: c_disg
falls to -151 mV as the steering control falls at the end of each charge, and rises 80 mV at the
release. Both are harmless to the discharge, which is off or on at those moments.

**Consequence.** The stress bench replaces the charge source by a discharge nfet and a current
source, so neither dip is in the mux_stress figure. The replica mux's idle force pfets hold
their gates at vdd with one side on fref_i, so at the top of the supply they see vdd plus a dip
of this size.

**Status.** Open. The fix lies in the drawn charge source (the switched track beside fref_i
shielded, or the steering edge slowed), outside the clamp block.
