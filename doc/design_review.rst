Design review
=============

The plan was reviewed before any circuit, and the first whole circuit again, by reviewers who
worked concrete cases through it. Each finding below is kept with its failing case, its
severity, the fix, the bench or test that covers it in this project, and the result. The results
are from the whole sign-off run of ``.ci/run`` on a clean clone (2026-12-23), unless a result
names another run. Results of the later rows name whether they come from the run with only the
core extracted ("on the extracted core") or from the run with the five drawn blocks extracted
("with the five blocks extracted"), the bias and the power switch staying schematics. No result
is from the model except where a row says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 16 20

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R1
     - Any wake, a supply ramp with en high, a short en-low pulse: the logic's flip-flops on the
       gated rail leave a reset taken from en while vdd_d is still rising.
     - critical
     - ``baize_pwr`` releases iso_n only once vdd_d is up, and the logic's reset leaves through
       two flip-flops on clk. The whole-channel benches take the reset from that net.
     - ``wake_faults`` (a 10 us supply ramp with en high, en glitch, shorted electrode),
       ``decide``, ``logic_wake`` (the flow's gate netlist from random flip-flop states)
     - Met on the extracted core: the right decision in all three cases at all three corners
       (9 of 9), and valid low for 50 us after each wake-up. From 64 seeded random flip-flop
       states, the flow's gate netlist in Icarus kept every output at its reset value up to the
       first conversion and decided right in each (0 bad seeds, bench ``logic_wake``). In a run
       outside the project's benches (tt, every analog block extracted), with en high through a
       100 us supply ramp, the calibration ran on the rising supply and kept a code that is wrong
       once the supply has settled, so en must rise only once vdd is in range.
   * - R2
     - Power-down at ff, 85 C, 1.98 V: controls from the gated rail float to mid-rail and
       always-on inputs draw about 1 uA.
     - critical
     - vdd_d is clamped to vss powered down, every crossing control passes a kit lpflow
       isolation cell with its safe state, and every block with an always-on input has en.
     - ``pd`` (current and each crossing net's level), rows ``powerdown_current`` and
       ``pd_nets_at_rails``
     - Met with the five blocks extracted, once settled (R12): 16.6 nA worst at ff_hot, 2.9 nA at
       tt and 1.1 nA at ss_cold (85 C), and every crossing control and output within 0.0005 mV
       of its rail.
   * - R3
     - 400 kOhm at 5 pF or an open electrode at ff_hot: the boosted gate reaches 3 to 3.6 V and
       the pull-down and boost pfet see vin + vdd.
     - high
     - Protecting nfet in the gate pull-down, the boost pfets' n-wells on the boosted node.
     - ``stress`` at ff_hot with ``benches/stress_post.py``, row ``sampler_stress``
     - Unmet, out of reach after three recorded attempts and in ``signoff/pending``
       (``doc/failures/sampler-stress-edges.md``): 2.042 V at ff_hot and 2.025 V at ss_cold with the
       supply at 1.98 V and an open electrode at vdd, on the extracted core (2.026 and 2.023 V
       with the input up to vdd - 0.3 V, before the scan bench showed that an open electrode
       charges to within 25 mV of vdd). The excess lies on switching edges only, and the
       longest excursion past 1.981 V lasts 3.3 ns (ff_hot) and 4.1 ns (ss_cold).
   * - R4
     - Sampler budgets taken at typical: with cap low the pedestal grows about 1.45 times at
       ff_hot and the sampled error sums to 5.3 mV.
     - high
     - Ch 2.5 pF with the hold node on the MIM top plate and the bottom plate to vss, every
       budget term at its worst corner.
     - ``sample_err`` and ``droop`` at every corner, pedestal printed apart
     - Met on the extracted core: sampled error at most 0.76 mV (ff_hot, 0.50 mV at tt and
       0.34 mV at ss_cold), droop at most 0.034 mV, pedestal at 0.35 V -0.45 mV with a sigma of
       0.007 mV over 30 seeds.
   * - R5
     - sample_error at 0.1 V: the lvt pair leaves saturation below about 0.16 to 0.25 V.
     - medium-high
     - Pair n-well at vdd, output nfet in weak inversion, gain targets 66 dB at 0.6 V and 50 dB
       at 0.1 V.
     - ``ota_ac`` (rows ``buffer_gain_low`` and ``buffer_gain_high``), ``sample_err`` at 0.1 V
     - Met on the extracted core. Loop gain at 0.1 V is 52.7 dB at ff_hot, 57.2 dB at tt and
       59.0 dB at ss_cold, and at 0.6 V it is 68.1 to 69.8 dB. At the crossing of ff, 85 C and
       1.62 V the gain at 0.1 V was 48.4 dB with the input pair at L = 2, and is 50.8 dB with
       it at L = 5, an own row (``doc/failures/ota-gain-low-supply-fast-hot.md``).
   * - R6
     - Trip at 7 pF: the search truncates (0 to 1 LSB low) and typical sat on the 15-to-16
       carry.
     - medium
     - A half unit on in the decision conversion only, N0 = 21 so that typical is about code
       12, units drawn one by one, a trial keeps its bit while vbuf < vth.
     - ``logic_tb`` (every code, the half-unit step), ``isrc_dc``, ``trip``, ``trip_mismatch``
     - Met: ``logic_tb`` 0 failures over 55 targets on the RTL and the gates, half unit 0.510
       to 0.517 LSB, step error at the carry -0.63 to +0.64 LSB (3 sigma, 30 seeds), trip -1.37
       to +2.15% over the corners and -0.98 to +1.37% over 8 seeds, on the extracted core.
   * - R7
     - The stored-code trip runs sample 13 to 18 us after wake while the product decides at 48
       to 53 us, and Ch carries the previous sample.
     - medium
     - The switch is closed during discharge, so every conversion starts at 0 V, and the charge
       current is settled at the first charge.
     - ``ref_start`` (charge current at the first charge), ``trip`` (``r7_dv_pct``)
     - Met: the charge current at the first charge is within 0.02% of its settled value
       (ss_cold), and the held voltage of the first conversion after a stored-code wake differs
       from the calibrated flow's decision conversion by at most 0.0051% (``r7_dv_pct``, every
       corner and seed).
   * - R8
     - About 180 whole-channel runs at an unmeasured simulator rate.
     - medium
     - A search from a guess (Rref, or the model's trip) in steps that double until the bead
       flips, then bisection to 0.5%; stored-code runs ending 0.55 us after valid; ngspice's
       KLU solver; the rate measured and a CI-time budget kept.
     - ``doc/ci-time.md``, CI's own time
     - Met with the core drawn: the whole ``.ci/run`` on a clean clone took 1 443 s (24 min)
       on 8 cores, against the aim of 30 minutes. With the five blocks drawn and the mux placed
       it took 5 110 s (85 min, run F), inside CI's 120 minutes and over the aim; three trip
       chains had first timed out (``doc/failures/ci-trip-chains-time-out.md``). The trip
       chains are the long pole (``doc/ci-time.md``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 16 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - 1
     - A stored trim code misses the trip limit once the supply or temperature has moved since
       its calibration.
     - high
     - The stored-code rule: cal_skip only while the supply is within 3% and the temperature
       within 10 C of the calibration, otherwise the host recalibrates.
     - ``trip_drift`` (0.9 Rref must read no bead and 1.1 Rref a bead at supply +-3% and
       temperature +-10 C), rows ``stored_code_*``
     - Met at all three corners on the extracted core: 12 of 12 drifted readings right, with
       the calibration and the reading kept inside the supply and temperature ranges.
   * - 2
     - The trim range, sized on three corners, runs out at 0 C and 1.98 V.
     - high
     - N0 = 21 with Iu = 77 nA at tt: the range covers N from 21.5 to 52 against a need of 25.5
       to 39.8 over 45 combinations of process, supply and temperature.
     - rows ``trip_range_slow_cold_high_supply`` and ``trip_range_fast_hot_low_supply``
     - Met on the extracted core: +0.98% with code 19 at ss, 0 C, 1.98 V, and +1.37% with
       code 4 at ff, 85 C, 1.62 V.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 16 20

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R9
     - The comparator regenerates in 9 to 18 ns while the whole-channel decks stepped 10 to
       50 ns: at ff, 85 C, 1.62 V the calibration dropped code 4, and at tt 141.0 kOhm read
       bead and 142.1 kOhm no bead.
     - high
     - The step is held at 0.5 ns or less through each strobe's regeneration in every
       whole-channel deck, the bisection re-decides both ends of its last bracket and fails on a
       reversal, and ``agree`` is a row.
     - ``trip`` at every corner and at ff, 85 C, 1.62 V, row ``trip_flows_agree``, tests of the
       reversal in ``tests/test_chanrun.py``
     - Met on the extracted core: at ff, 85 C, 1.62 V the calibration keeps code 4 (it kept 3
       with the old step) and the trip is +1.37%. ``agree`` is 1 at every corner, and the trip
       is +2.15% (tt), -1.37% (ss_cold) and -0.20% (ff_hot). The old figures and why they moved
       are in ``doc/failures/trip-time-step-regeneration.md``.
   * - R10
     - The buffer's loop was broken by an ideal source through 1 F, so the output did not carry
       the pair's gate nor the wire, and a loop with no crossover printed 1000 degrees.
     - medium
     - The loop stays closed in the core: vin carries the stimulus and the loop gain is
       A = H/(1 - H) with H = vout/vh. The worst starts from a failing value and a level with no
       crossover fails. A0 is a row at 0.1 and 0.6 V.
     - ``ota_ac``, rows ``buffer_phase_margin``, ``buffer_gain_low``, ``buffer_gain_high``;
       ``tests/test_block_decks.py`` (a known two-pole loop, a loop with no crossover)
     - Met on the extracted core: phase margin 66.6 deg at ff_hot, 70.5 at tt and 72.9 at
       ss_cold, with the loop gains of R5.
   * - R11
     - A bias that never starts carries a few pA to the end of the run, and ref_start judged it
       against that final value.
     - medium
     - The final bias currents must lie within 10% of the bias's running operating point at
       that corner (solved at DC from its running state), and the bench also starts with n1 and
       pg preset to mid-rail and to either pair of rails.
     - ``ref_start``; the planted fault ``bias_startup_gate_vss``; ``tests/test_block_decks.py``
     - Met: the reference starts within 4.64 us (ss_cold, 4.05 us at tt) from every start,
       with the final currents within 0.001% of the running point. The planted fault is caught,
       and ``reference_startup`` reads 1000 us at all three corners with the start-up gate on vss.

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 16 20

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R12
     - The power-down bench averaged 5 to 7 us after en fell, while the divider's decoupling
       cap still charged through its upper units: at ss_cold 27.5 of 28.2 nA flowed in
       baize_vth, and the published worst corner was a decaying transient.
     - medium
     - The bench runs 48 us powered down and averages the last 2 us, prints the 2 us before it
       too, and holds the two within 10%. tr0..tr4 and bead join the nets held at a rail.
     - ``pd``, rows ``powerdown_current``, ``pd_settled`` and ``pd_nets_at_rails``;
       ``tests/test_bench_measures.py`` (a decaying tail that settles and one that does not, a
       bead and a trim bit off their rails)
     - Met with the five blocks extracted: 16.6 nA at ff_hot (the worst corner, as the review
       found), 2.9 nA at tt and 1.1 nA at ss_cold, the two windows within 0.75%.
   * - R13
     - ``trip_flows_agree`` compares the two flows 3% outside the final bracket, where about
       9 mV at the comparator passes; R7's carried sample (1.5 mV) would pass it.
     - medium
     - A row on the held-voltage difference of the two flows, ``trip.r7_dv_pct``, within
       +-0.1%. A carried sample of 1.5 mV at 0.35 V reads 0.43% there.
     - row ``trip_flows_held_alike``; ``tests/test_trip.py`` (a carried sample reads 0.4286%)
     - On the extracted core the figure read -0.0014% at tt. With the five blocks extracted it
       reads +0.124% at tt and ss_cold and +0.029% at ff_hot, and with the mux placed
       +0.126%, +0.119% and +0.033% (run F): unmet and in ``signoff/pending``, cause not yet established
       (``doc/failures/trip-flows-held-drawn-blocks.md``). The trip row itself is met.
   * - R14
     - No planted circuit fault is shown to move a figure of the model.
     - medium
     - The command bench ``model_params`` runs the model's block decks alone at the corner and
       prints the model's parameters, the row ``model_trim_error`` holds the largest trim error
       at 0.25 LSB, and a second fault entry plants the charge source's MSB group with 15 units
       (now in its schematic and its layout) against that row.
     - ``model_params``, row ``model_trim_error``, faults ``isrc_msb_15_units`` and
       ``isrc_msb_15_units_model``; ``tests/test_model_blocks.py``
     - Met with the five blocks extracted: 0.002 LSB at tt (0.004 at ff_hot). With the fault the
       row reads 0.498 LSB at tt and fails at every corner, and isrc_dnl reads 0.996 LSB.

Review of the scan-mode amendment
---------------------------------

The results of this table are with the five drawn blocks extracted and baize_mux, its replica,
the bias and the power switch as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 16 20

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R15
     - A force gate held under 10 kOhm up to vdd - 0.3 V at ss_cold needs about 45/90 um
       devices, and seven idle gates of that size load each bus with about 0.5 pF.
     - high
     - The force gate (nfet W = 1, pfet W = 2, L = 0.15) is held under 10 kOhm only over the
       decision range, 0 to 0.6 V. Above it, a 400 kOhm electrode at 8 pF charged at code 31
       with the half unit must end above twice vth. The sense gate is half the force gate's
       size, since it carries no DC current. An idle slice adds 1.7 fF to fel and 0.9 fF to kel
       (AC run at tt).
     - ``mux_ron``, rows ``mux_ron`` and ``mux_open_high``; ``tests/test_mux_ron.py``
     - Met: Ron at most 5.36 kOhm (ss_cold; 2.00 tt, 1.42 ff_hot), and the open 400 kOhm
       electrode ends at 1.42 times twice vth at ss_cold (1.53 tt, 1.84 ff_hot), in
       ``signoff sim`` runs of ``mux_ron`` on the final schematic.
   * - R16
     - With 2 x 300 fF on the electrode's path and none on the reference's, the trip rises by
       +0.70% at tt and +0.90% at ss_cold (7 pF), and calibration cannot remove it.
     - medium
     - The reference is reached through a second baize_mux with slice 0 held on, and the
       replica's force and sense wires carry the buses' wire-load estimates (250 fF each). The
       model's node runs place the mux and its replica too.
     - ``trip`` at 7 pF (row ``trip``) and at 5 and 8 pF (``signoff sim`` runs), ``model_params``
       for the two nodes' capacitance
     - See the table after this one. With the code held, the trip moves with the electrode's
       own load alone, so the trip moved up by one to three of the bisection's 0.39% steps at
       both corners. The paths match: the mux adds 0.490 pF to the reference's node and
       0.514 pF to the electrode's (``model_params`` at tt: 3.253 to 3.743 pF and 3.281 to
       3.795 pF, the remaining 24 fF being the pads' wires), so a code chosen on the reference
       carries the load with it.
   * - R17
     - A 50 kOhm electrode samples about 0.13 V against 0.35 V, so eight right decisions pass
       with a residual of up to 0.2 V from an open electrode before it, while 35 mV would move
       the next trip by 10%.
     - medium
     - The command bench ``carry`` bisects e1's trip at 8 pF in a stored-code scan wake right
       after an open e0, and e0's own trip with the same code, to 0.1%.
     - ``carry``, row ``scan_carry_over`` at ss_cold and ff_hot; ``tests/test_carry.py``
     - Met in run H (``doc/ci-time.md``): +0.10% at ss_cold (code 14, 153.71 and 153.87 kOhm)
       and 0.00% at ff_hot (code 9, both 129.07 kOhm), the bisection's resolution being 0.1%,
       with the open electrode stopped by the compliance clamp. The README gives the same.
   * - R18
     - Rail-to-rail stages driving the mux's gates overshoot the rail by 10 to 45 mV on edges,
       so a device reaches 1.99 to 2.02 V at ff_hot.
     - medium
     - Each slice's gates are driven through rc stages (199 kOhm res_high_po with MIM): the
       nfet gates straight from the select through an rc, the pfet gates and the hold from one
       inverter behind an rc on each side. The edges take 74 to 117 ns (10 to 90%) and settle
       within 0.35 us, inside the 1 us discharge.
     - ``stress`` with its post script, row ``mux_stress`` at ss_cold and ff_hot, 1.98 V;
       ``tests/test_stress_post.py``
     - Unmet, out of reach after three recorded attempts: 1.9835 V at ff_hot and 1.9832 V at
       ss_cold. The overshoot of the drive stage fell from 1.984 V (first cut) to 1.9801 V, and
       what remains is fel dipping 3.5 mV below vss for 0.4 ns when the charge source's
       discharge nfet lets go, with every idle force pfet's gate at vdd
       (``doc/failures/mux-stress-fel-dip.md``).
   * - R19
     - The plan claimed an eighth of the energy a decision; eight decisions in one 103.75 us
       wake against eight 54.75 us wakes is about a quarter.
     - minor
     - The scan bench prints the energy from en rising to valid divided by eight, and the row
       ``scan_energy_per_decision`` holds it at half a single-mode wake's.
     - ``scan``, row ``scan_energy_per_decision``
     - Met: 0.60 nJ a decision at tt (0.44 ss_cold, 0.88 ff_hot), against 2.58 nJ for a
       single-mode wake at tt (47.1 uW for 54.75 us), so a scan decision costs 23% of a single
       one.

Trip error (Rtrip / Rref - 1) with the code held, before the mux was placed (the channel with one
electrode) and after (baize_mux and its replica), from ``signoff sim`` runs of ``trip`` on the
same sources but for the mux, the logic and the channel (2026-12-23; 7 pF before: the sign-off
run with the five blocks extracted). The bisection's step is 0.39%.

========  ====  =======  =======  =======
corner    code  5 pF     7 pF     8 pF
========  ====  =======  =======  =======
tt        12    -0.98%   +0.98%   +2.15%
tt, mux   12    -0.59%   +1.76%   +3.32%
ss_cold   14    -5.27%   -2.93%   -0.98%
ss, mux   14    -4.49%   -1.76%   +0.20%
========  ====  =======  =======  =======

Review of the third landing and of the compact-drawing amendment
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - finding
     - fix in this project
     - covered by, and result
   * - R20
     - ``rtl/baize_ctrl.sv`` loads trim_in on the first clock edge of the wake count when
       cal_skip = 1 and holds it to the next wake.
     - ``logic_tb`` (0 failures of 77 cases, with five new broken-logic cases), ``logic_reset``
       (0), ``logic_wake`` (0 bad seeds of 64), row ``trip_flows_held_alike``: -0.014% at one
       point at tt in a partial trip run, then -0.0056% at tt, -0.0092% at ss_cold and +0.0065%
       at ff_hot in run G (``doc/ci-time.md``).
       The compact charge source shields vpg and vcas from the logic's tracks (row
       ``isrc_bias_coupling``: 0.060 fF at most from a switched net, limit 1 fF) and steers each
       trim group at its cascode's drain, so the current settles within 0.1% 1 us after any code
       step (row ``isrc_settling``: under 0.0003% at the three corners, ``signoff sim``,
       2026-12-25, ``doc/failures/isrc-settling-source-decay.md``).
   * - R21
     - ``layout/baize_cmp.tcl`` redrawn compact: 9.66 x 23.20 um (224 um2, against 4,284), the
       input pair a common-centroid quad with dummies, op, xp, on and xn on local interconnect
       and metal1 (op with xp 3.6 fF, on with xn 3.5 fF, against 51.8 fF). The fine window
       follows it: from each rising strobe edge until the latch has decided, at most 100 ns,
       and ``flow/baize_ctrl.sdc`` lets cmp arrive 120 ns after the edge. The charge source
       (3 091 um2), the core (5 511 um2), the bias, the power cell, the mux and the clamp are
       drawn compact too (``doc/layout.md``).
     - ``signoff run signoff/cmp.toml``: SIGNOFF PASS. Rows ``cmp_decision_time`` (17.8 ns at
       tt, 10.2 ns at ff_hot, limit 25 ns) and ``cmp_decision_time_ss_cold`` (39.6 ns, limit
       50 ns) on the extracted comparator, ``signoff sim`` of ``cmp_od`` at each corner.
   * - R22
     - The trip's mismatch runs and the range rows' own bench ``trip_range`` leave out the flows'
       agreement; a 50 ns step outside the fine windows; the long chains listed first.
     - ``make step-record``: held voltages moved by at most 0.028 mV with the same codes and
       decisions at the three corners. Run J: the rows in 32.1 minutes (51.8 in run H, 77 in run
       F), CI in 38.7 minutes, the longest run 10.2 minutes (trip_drift at ss_cold). With every
       leaf drawn, run L: CI in 41.4 minutes, the longest run 13.3 minutes; the drawn mux costs
       about 9% a wake, so 40 minutes is missed by 1.4 and the aim of 30 is open
       (``doc/ci-time.md``).
   * - R23
     - ``baize_clamp``: a pfet on fel and one on fref_i (W = 2, L = 0.5, gate on vss, well on
       vdd), and a 199 kOhm, 0.1 pF rc that slows the release of the discharge gates
       (``doc/failures/open-electrode-reaches-vdd.md``, ``mux-stress-fel-dip.md``).
     - Row ``clamp_leakage``: at most 0.0044% of the smallest charge current from 0 to 0.6 V at
       85 C (limit 0.1%); an open electrode settles at 1.06 to 1.20 V at 85 C against twice vth
       of 0.63 to 0.77 V (``signoff sim`` of ``clamp_leak``, schematic clamp). In the stress
       bench fel no longer dips below vss. sampler_stress (2.0147 V at ff_hot, 2.0195 V at
       ss_cold) and mux_stress (1.98010 and 1.98007 V) stay out of reach as recorded. The
       steering edge still pulls fel 0.60 mV and fref_i 22.6 mV below vss in the channel at tt
       (``doc/failures/isrc-steering-edge-kick.md``, open).
   * - R24
     - Every deck checks the step over the span the ring forces (from each rising strobe edge to
       the latch's decision, at most 100 ns) and fails a run whose latch has not decided when it
       closes; the wake deck reads the held voltage 0.1 us before
       the last strobe. A bracket end that reverses at half the ring period restarts the search
       from it at that period, confirmed at a quarter (``doc/failures/trip-bracket-reversal-sub-mv.md``).
     - ``tests/test_strobe_steps.py``, ``tests/test_chanrun.py``. The README labels active_power
       as the transistors without the logic's own supply, with the flow's estimate of the logic
       beside it. The README and this table give run H's carry-over figure.
   * - R25
     - ``benches/stress_post.py`` reads gate to bulk only while a device is off, and prints the
       source, drain and well junctions to the substrate as vj_max_v and mux_vj_max_v apart.
     - ``tests/test_stress_post.py``, with a device over the limit only on gate to bulk while
       off; rows ``sampler_stress`` and ``mux_stress`` as in R23.
   * - R26
     - The compact comparator (R21) with the 2 uA tail unchanged; every deck fails a run whose
       latch has not decided when the window closes, and prints its slowest decision
       (t_dec_ns).
     - As R21; ``tests/test_strobe_steps.py`` (a latch at 80 ns decided, at 130 ns undecided;
       the slowest decision read to within the step).
   * - R27
     - The range rows on a bench of their own; the budget table of run H in ``doc/ci-time.md``,
       by ``tools/bench_time.py``; a chain's wakes in one ngspice tried and left out, since it
       saved 2.5% (``doc/failures/wake-chain-one-ngspice.md``).
     - ``tests/test_bench_time.py``. Run J's budget table: 38.7 minutes, within the plan's 40;
       run L's with every leaf drawn: 41.4 minutes, over it. The aim of 30 open.
   * - R28
     - The random-state wake checks the new rule for trim (loaded on the first edge of the wake
       count with cal_skip = 1, held while trim_in changes).
     - ``logic_wake``: 0 bad seeds of 64; ``tests/test_logic_wake.py`` shows that flip-flops
       following trim_in make all 64 bad.
   * - R29
     - The power-and-wake plan is not started.
     - Open.
