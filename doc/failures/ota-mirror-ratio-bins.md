# baize_ota: pfet mirror ratios off by 30% (model bins)

**Seen.** ota_ac at ff_hot, 0.1 V: A0 42 dB against 50 dB wanted. The operating point showed
a tail of 2.84 uA and a second stage of 6.8 uA where the 1 uA diode and the 4x and 10x
mirrors should give 4 and 10 uA.

**Cause.** The tail and load were drawn as single wide devices (W = 8 and 20 um) against a
W = 2 um diode. SKY130's models are binned by width: the wide devices took a bin with a
threshold about 40 mV higher, so the ratio was not 4 or 10.

**Fix.** Every mirror device is a unit of the diode's geometry (W = 2, L = 2), drawn one by one
(4 tail units, 10 load units); the output nfet is 5 units equal to the first-stage mirror.
