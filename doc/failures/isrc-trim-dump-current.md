# baize_isrc: trim groups steered to a dump break the 3.5 uA budget (open)

**Seen.** First cut of `baize_isrc`: each binary group's cascode fed a pair of pfet switches, to
the output (bit 1) or to vss (bit 0), so every unit flowed all the time. At tt, code 14, the cell
drew 4.12 uA from vdd against its 3.5 uA budget (operating point of bias + isrc).

**Cause.** The supply then carries all 52 units (N0 = 21 plus 31 trim units) whatever the code:
52 x 71 nA plus the reference and cascode-bias branches (0.43 uA) is 4.1 uA.

**First fix, withdrawn.** A pfet source switch in each group (gate = NOT bit, W in proportion to
the group's units, so each unit saw the same 0.2 mV drop), with the fixed group and the
reference given always-on switches of the same kind. A group that was off stopped, and the
supply fell to 3.01 uA at tt, code 12 (transient, isrc_dc). The floating source of an off group
then decayed for microseconds and pulled vpg through the units' gate-source capacitance, so the
charge current missed isrc_settling by a factor of 25 to 30 (`isrc-settling-source-decay.md`).
The source switches were removed and the steering at each group's cascode drain restored.

**Supply now.** Every unit flows again, so the source draws the same current at every code.
Supply current of the source alone (its own vdd pin), tt, en high, behind baize_bias and loaded
by the core, on the extracted layout (2026-12-25):

| code | with source switches | steered at the cascodes |
|---|---|---|
| 12 | 3.27 uA | 4.76 uA |
| 0 | 2.36 uA | 4.76 uA |

Code 12 is `i_supply_ua` of `signoff sim signoff/baize.toml isrc_dc` (chg low), before and after
the change. Code 0 is from an operating point of the same cells at the same corner, with chg
high and low alike. The current is 52.5 units of 76 nA plus the reference branch (612 nA) and
the cascode bias (153 nA). isrc_dc gives 3.89 uA at ss_cold and 6.32 uA at ff_hot.

**Result.** Open: 4.76 uA at tt against the block's 3.5 uA budget. The budget is an
architecture figure and no sign-off row, so the pending list does not carry it. The channel's
active power and wake energy rise by about 2.7 uW (1.8 V x 1.49 uA at code 12) while awake.
