# baize_ota: input pair out of saturation at 0.1 V

**Seen.** ota_ac at ff_hot, 0.1 V: A0 42 dB; sample_err at ff_hot, 0.1 V: 2.7 mV error
(buffer offset 3.5 mV) against 0.04 mV at 0.6 V.

**Cause.** The first-stage mirror was a standard-threshold nfet (Vgs about 0.46 to 0.50 V) while
the lvt pair's source sat only 0.63 V up at 0.1 V input: the pair had 0.13 V of Vsd, at the
edge of saturation, and its output conductance (2.7 uS at 1.4 uA) set a first-stage gain of 8.

**Fix.** Mirror and output nfets in nfet_01v8_lvt at W/L = 20 a unit (weak inversion,
Vgs about 0.37 V): the pair keeps about 0.27 V of Vsd at 0.1 V in. Pair lengthened to
L = 2 (W = 40) for gain. Result at ff_hot, 0.1 V (real bias and comparator load): A0 53.5 dB,
sampled error -0.54 mV.
