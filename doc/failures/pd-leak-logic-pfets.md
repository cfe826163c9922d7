# Power-down current: short pfet_01v8 logic leaks at ff, 85 C

**Seen.** `benches/cmp_tran.sp` run at ff, 85 C, 1.98 V (res/cap low) with en=0: the comparator
drew 173 nA against its 15 nA budget; `benches/isrc_dc.sp` at the same corner gave 75 nA for the
charge source against 25 nA. An operating point at that corner listed the leakers: the output
inverter's pfet (W=2, 97 nA), the SR latch's pfets (W=0.84, 37 nA each) and the isrc bit
inverters' pfets, all pfet_01v8 with L=0.15 and the full supply across them.

**Cause.** pfet_01v8 at L=0.15 leaks about 45 nA per um of width when off at ff, 85 C. Every
static CMOS gate has one pfet off with vdd across it in one of its states.

**Fix.** Every logic pfet (gates, inverters, SR latch, output driver) is pfet_01v8_hvt, as in the
kit's standard cells; the enable pull-ups on analog bias nodes are pfet_01v8_hvt W=0.42 L=1, so
their off-current into those nodes is negligible while awake. After the change: comparator 1.9 nA,
charge source 0.40 nA, bias 0.31 nA at ff, 85 C, 1.98 V (transients, en low).
