# An open electrode charges to within 25 mV of vdd, not to vdd - 0.3 V

**Seen.** In the scan bench's runs (the pattern's e2 is open, 5 us at the calibrated code) the
open electrode reached 1.798 V at tt, 1.618 V at ss_cold and 1.957 V at ff_hot (vdd 1.8, 1.62 and
1.98 V), and the sense node followed it to within 1 mV. The stress bench drove the sampling
switch and the mux only up to vdd - 0.3 V, the charge source's limit that the plan assumed.

**Cause.** With nothing to sink it, the charge source's output rises until its cascoded pfets
leave saturation, and the current falls away only slowly as the output nears vdd, so after 5 us
the node sits a few mV to a few tens of mV below the rail rather than 0.3 V below it.

**Fix.** The stress bench's top level is now vdd, the furthest an open electrode can go. In
`signoff sim signoff/baize.toml stress` runs at 1.98 V (2026-12-23, extracted core, mux as a
schematic) the sampling switch reads 2.042 V at ff_hot and 2.025 V at ss_cold (2.026 and 2.023 V
before), and the mux 1.9835 and 1.9832 V, as before. Both rows stay out of reach and pending
(`sampler-stress-edges.md`, `mux-stress-fel-dip.md`). A clamp in the charge source that held an
open electrode at vdd - 0.3 V was not tried.
