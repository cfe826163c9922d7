# baize_ota: loop gain 48.4 dB at 0.1 V at the fast, hot, low-supply crossing (fixed)

**Seen.** `make crossings`, ota_ac at ff, 85 C, 1.62 V with res and cap low, on the extracted
core: loop gain at 10 Hz 48.4 dB with the held level at 0.1 V, against 50 dB. The same bench
at ff_hot (1.98 V) gave 51.1 dB, and every other crossing at least 52.1 dB. At 0.35 and 0.6 V
the gain was 66.6 and 68.2 dB, and the phase margin at least 74.6 deg at every level.

**Cause.** The input pair is pfet_01v8_lvt with its n-well at vdd, so its threshold carries the
body effect of vdd less the tail voltage. At the lower supply that reverse bias is 0.36 V
smaller, the pair needs less source-gate voltage, and the tail sits lower. Operating points
of the run's own deck at 0.1 V in (ngspice `op`, ff, 85 C): tail 0.627 V and first-stage
drains 0.382 V at 1.62 V, against 0.680 V and 0.384 V at 1.98 V. The pair kept 0.245 V of
source-drain voltage instead of 0.296 V and moved toward the edge of saturation, where its
output conductance set the first stage's gain.

**Tried.** `signoff sim signoff/baize.toml ota_ac --corner ff_hot --at vdd=1.62 --schematic`,
one change at a time from the pair at W = 40, L = 2 (49.1 dB on the schematic):

| change | a0 at 0.1 V | worst phase margin |
|---|---|---|
| pair L = 4 | 50.6 dB | 72.8 deg |
| pair W = 80, L = 4 | 50.2 dB | 64.3 deg |
| pair L = 4, mirror and output nfets W = 40, L = 2 | 54.7 dB | 53.0 deg |
| pair L = 4, mirror only W = 40, L = 2 | 46.4 dB | 64.8 deg |
| pair L = 5 | 51.7 dB | 69.3 deg |
| pair L = 6 | 52.3 dB | 65.4 deg |
| pair L = 8 | 52.7 dB | 56.3 deg |

A longer pair raises its source-gate voltage in weak inversion and lowers its output
conductance, so the tail rises and the pair stays saturated. Its gate capacitance loads the
output through M1, so the phase margin falls as L grows. Wider nfets in the mirror and output
stage gain most but leave too little phase margin, and a wider mirror alone moves o1 off the
output stage's gate-source voltage.

**Fix.** The pair is W = 40, L = 5, drawn as before in eight units (now W = 10, L = 5). On the
extracted core at the crossing: 50.8 dB at 0.1 V, 68.0 dB at 0.6 V, phase margin 65.8 deg. The
row `buffer_gain_low_fast_hot_low_supply` stays as the own row of this case.
