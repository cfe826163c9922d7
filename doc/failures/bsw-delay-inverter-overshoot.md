# baize_bsw: long-channel delay inverters overshot the rails; cbot fell below vss

**Seen.** Stress bench (ff_hot, vin up to vdd - 0.3 V), first cut: the two inverters that delay
the boost-cap bottom-plate pull-down (M4) were drawn at L = 1 um to be slow. Their outputs
(d1, sbdd) went to 2.3 V and -0.35 V on a 1.98 V supply: MP5/MP6 saw 2.33 V drain-source.
With those replaced by two minimum inverters, the bottom plate cbot still fell to -0.3 V at
each track edge, dragging Z with it (M6 at 2.14 V).

**Cause.** A long-channel gate has a large gate-drain capacitance (in the linear region about
half of W L Cox), and each of these inverters drove only one small gate: the slow input edge
fed through onto the lightly loaded output, Cgd / (Cgd + Cload) of 0.2 to 0.4 of the swing.
With two minimum inverters the delay was too short the other way: M4 let go of cbot before
the boosted gate had turned Mb on, so when the boost cap first charged the switch gate
(ctop fell 0.45 V) nothing held its bottom plate.

**Fix.** Six minimum-size inverters from sbd to M4's gate: M4 turns on only after the switch
and Mb are off (hold edge) and off only after Mb is on (track edge). M4 widened to 1 um, M8
lengthened to 0.5 um (slower gate rise), and M8's source moved from cbot to vin, so that Z
follows the firm input node and no longer the dip of cbot. Worst device over the stress run:
2.81 V, then 2.06 V, 2.045 V, and 2.032 V (vmax_v at ff_hot). What is left is open: see
sampler-stress-edges.md.
