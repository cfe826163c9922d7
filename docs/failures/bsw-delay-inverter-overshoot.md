# baize_bsw: long-channel delay inverters overshot the rails

**Seen.** Stress bench (ff_hot, vin up to vdd - 0.3 V), first cut: the two inverters that delay
the boost-cap bottom-plate pull-down (M4) were drawn at L = 1 um to be slow. Their outputs
(d1, sbdd) went to 2.3 V and -0.35 V on a 1.98 V supply: MP5/MP6 saw 2.33 V drain-source.

**Cause.** A long-channel gate has a large gate-drain capacitance (in the linear region about
half of W L Cox), and each of these inverters drove only one small gate. The slow input edge
fed through that capacitance onto the lightly loaded output before the output device could
hold it: Cgd / (Cgd + Cload) of about 0.2 to 0.4 of the swing.

**Fix.** Minimum-size inverters (L = 0.15) for the delay; M4 widened to 1 um and M8 lengthened
to 0.5 um so that cbot stays near 0 V while the boost cap first charges the switch gate. The
worst device then went from 2.81 V (vmax_v) to 2.06 V; what is left is listed in the sampler's
report (edge overshoot of 20 to 80 mV on Z and on the logic nodes).
