# baize_vth: the foot switch's on-resistance in the lower leg

**Seen.** The first drawn divider, with XMEN at W = 1, L = 0.5, missed vth_ratio at tt: vth/vdd
was 1.26% above 7/36 (vth 354.41 mV at 1.8 V), against a limit of 0.5%.

**Cause.** XMEN is in series with the lower leg of 7 units (136 kOhm). Its on-resistance of about
2.1 kOhm at tt adds to that leg alone and raises the ratio by 2.1 kOhm x (1/136 kOhm - 1/700 kOhm),
about 1.25%. The resistor units match each other, so the switch set the ratio's error, and its
resistance moves with the gate drive, that is with the supply and the corner.

**Fix.** XMEN is W = 8, L = 0.5 in two fingers (about 250 Ohm), kept at L = 0.5 for its off
leakage in power-down. vth_settle on the extracted divider: ratio error +0.148% (tt), +0.142%
(ss_cold), +0.178% (ff_hot). At tt vth is 350.52 mV at 1.8 V, 3.9 mV lower than before.
