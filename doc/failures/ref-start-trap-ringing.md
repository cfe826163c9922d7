# ref_start: the bias output current rang under trapezoidal integration

**Seen.** The first ref_start run at tt gave t_en_us = 11.9 (limit 10): the bias output current
leapt by 2 to 4% for a few ns at times that had nothing to do with the circuit (9.0, 11.0 us),
while the node voltages stayed put to 10 uV.

**Cause.** Trapezoidal integration rings on the charge currents of a node that is driven by a
current (the consumer's diode): the ammeter current alternates about its true value from one
step to the next. The circuit itself settles in under 1 us.

**Fix.** `.option method=gear` in ref_start.sp and isrc_dc.sp; the start-up time is now read
from the current that the circuit carries (0.87 us at tt), and the point values agree with the
trapezoidal run away from the ringing.
