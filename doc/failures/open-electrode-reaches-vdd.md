# An open electrode charges to within 25 mV of vdd, not to vdd - 0.3 V

**Seen.** In the scan bench's runs (the pattern's e2 is open, 5 us at the calibrated code) the
open electrode reached 1.798 V at tt, 1.618 V at ss_cold and 1.957 V at ff_hot (vdd 1.98 V),
and the sense node followed it to within 1 mV. The stress bench drives the sampling switch and
the mux only up to vdd - 0.3 V, the charge source's limit that the plan assumed.

**Cause.** With nothing to sink it, the charge source's output rises until its cascoded pfets
leave saturation, and the current falls away only slowly as the output nears vdd, so after 5 us
the node sits a few tens of mV below the rail rather than 0.3 V below it.

**Status.** Open. The rows of the stress bench (`sampler_stress`, `mux_stress`) were not rerun
with the open electrode at this level. In the mux every node of an open electrode stays inside
the rails, so a device sees at most vdd plus the edges' excursions, as already judged. The
sampling switch boosts its gate above its input, so its stress with the input near vdd must be
run before its stress row can be closed at all. Either the stress bench's top level follows the
open electrode (vdd - 25 mV), or the charge source gets a clamp that holds an open electrode at
vdd - 0.3 V.
