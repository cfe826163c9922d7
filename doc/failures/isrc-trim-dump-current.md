# baize_isrc: trim groups steered to a dump broke the 3.5 uA budget

**Seen.** First cut of `baize_isrc`: each binary group's cascode fed a pair of pfet switches, to
the output (bit 1) or to vss (bit 0), so every unit flowed all the time. At tt, code 14, the cell
drew 4.12 uA from vdd against its 3.5 uA budget (operating point of bias + isrc).

**Cause.** The supply then carries all 52 units (N0 = 21 plus 31 trim units) whatever the code:
52 x 71 nA plus the reference and cascode-bias branches (0.43 uA) is 4.1 uA.

**Fix.** A pfet source switch in each group (gate = NOT bit; W in proportion to the group's units,
so each unit sees the same 0.2 mV drop), with the fixed group and the reference given always-on
switches of the same kind. A group that is off stops. The units that are on still flow all the
time (chg=0 goes to the dump). Supply now 3.01 uA at tt, code 12 (transient, isrc_dc). A group
that turns on starts from its off state: the source node charges through its switch in a few ns,
and vpg takes the Cgs kick and recovers with a time constant of about 0.3 us. The SAR changes the
code during the 1 us discharge before each charge.
