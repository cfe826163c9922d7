# baize_bias: gates of odd integer length left unconnected by the strip procedures

**Seen.** The first drawing of baize_bias did not match its schematic: the injector MSU and the
enable pfet MEP, both L = 1, had their gates on nets of their own (`signoff extract
signoff/bias.toml baize_bias`, 2026-12-25).

**Cause.** `layout/strips.tcl` took a gate's centre and its poly column's half width as L / 2.
Tcl divides integers as integers, so L = 1 gave 0: the column stood at the gate's left edge and
had no width. The gates of L = 4, 8 and 10 were drawn right.

**Fix.** Both divide by 2.0.

**Result.** LVS matched, and `signoff run signoff/bias.toml` ended SIGNOFF PASS.
