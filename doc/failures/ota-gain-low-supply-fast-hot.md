# baize_ota: loop gain 48.4 dB at 0.1 V at the fast, hot, low-supply crossing (open)

**Seen.** `make crossings`, ota_ac at ff, 85 C, 1.62 V with res and cap low, on the extracted
core: loop gain at 10 Hz 48.4 dB with the held level at 0.1 V, against 50 dB. The same bench
at ff_hot (1.98 V) gives 51.1 dB, and every other crossing at least 52.1 dB. At 0.35 and 0.6 V
the gain is 66.6 and 68.2 dB, and the phase margin is at least 74.6 deg at every level.

**Cause.** The input pair is pfet_01v8_lvt with its n-well at vdd, so its threshold carries the
body effect of vdd less the tail voltage. At the lower supply that reverse bias is 0.36 V
smaller, the pair needs less source-gate voltage, and the tail sits lower. Operating points
of the run's own deck at 0.1 V in (ngspice `op`, ff, 85 C): tail 0.627 V and first-stage
drains 0.382 V at 1.62 V, against 0.680 V and 0.384 V at 1.98 V. The pair keeps 0.245 V of
source-drain voltage instead of 0.296 V and moves toward the edge of saturation, where its
output conductance sets the first stage's gain.

**Fix, not made yet.** The pair needs about 50 mV more source-drain voltage at 0.1 V in. Either
a standard-threshold pair or a shorter pair (higher source-gate voltage, at the cost of the
tail's headroom at 0.6 V and 1.62 V), or first-stage mirror nfets with a lower gate-source
voltage. Each changes the drawn core, so the layout, extraction and every core figure must be
run again. Until then the case is its own row, `buffer_gain_low_fast_hot_low_supply`, listed
in `signoff/pending` with this figure.
