==========================
orchid_tune design review
==========================

1. Result
=========

The plan was reviewed against the specification before design work, by readings that
worked concrete cases by hand and by arithmetic on the kit's model values. A second reading
of the plan added cases R1 to R5. The table below gives each failing case, its severity,
the fix taken into the design, and the row or run that covers it. A row is a row of
``signoff/orchid_tune.toml`` or of the locked limits. Where nothing covers a case yet, the
table says so and the case stands in ``signoff/pending``.

2. Findings
===========

The findings of the first reading are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - pd held low while both supplies ramp: an edge-started sequence never starts, or
       decides on a comparator that is not yet working.
     - high
     - tune_ctrl is held in reset while pd is high or bias_ok is low and starts on the
       level. bias_ok needs the bias current and both supplies above their thresholds.
     - row ``powerup_cutoff`` (every corner); case ``unknown_start_outputs`` and the
       ``reset_bias_ok_*`` cases of the logic bench (no reset first, bias_ok rising late)
   * - DR2
     - Replica design centre without comparator delay, node parasitics, GBW shift or the
       half-step offset leaves the tuned cutoff 2 to 3 % high.
     - high
     - Design-centre equation of the plan: the whole node capacitance counted, t_d taken
       off, threshold half a step inside.
     - rows ``function_typical`` and ``cutoff``; the track bench prints ``code_sar`` and
       ``code_1mhz`` side by side
   * - DR3
     - A 3 ns comparator delay spread and 2 mV offset use 0.97 % of the cutoff budget.
     - medium
     - Delay within 1.5 ns of typical at every corner and offset at most 1.5 mV (3 sigma).
     - rows ``compare_delay_shift`` (every corner) and ``compare_offset`` (30 samples, tt)
   * - DR4
     - The bank's poly capacitance makes the filter and the replica disagree from code to
       code (1.6 to 1.8 % peak to peak at 37.5 kohm).
     - medium
     - R halved to 18.75 kohm, sections at 0.35 um, a budget line of its own.
     - row ``track_spread`` (tt), missed and pending; row ``track_in_use`` (tt) and
       ``make track-corners`` at slow and fast (L7)
   * - DR5
     - The cutoff drifts by about -0.05 %/K after tuning as the die warms.
     - medium
     - retune input; the datasheet states the drift.
     - retune cases of the logic bench, and ``make drift``, whose model run tuned at 27 C and
       warmed to 105 C read -4.29 % (orchid_tune datasheet, section 6)
   * - DR6
     - Fitting the tone with a DC gain of exactly -1 reads gain errors as cutoff errors.
     - medium
     - K is measured in the same run by a differential step and used in the fit.
     - ``tests/test_tune_fit.py`` (K = 0.99 and 0.97, offsets, garbled and missing input)
   * - DR7
     - The bank's step and span sat on both locked limits.
     - low
     - 1.15 % step at typical, 1.10 to 1.19 % at every corner, span 1.69 to 1.75.
     - rows ``bank_span`` and ``bank_step`` at every corner
   * - DR8
     - MIM plates of different sizes move the filter against the replica at the capacitor
       corners.
     - low
     - Every MIM capacitor built from one 1 pF unit.
     - rows ``cutoff`` at slow and fast
   * - DR9
     - Comparator kickback on a weak vhalf divider, and the replica's current missing from
       the power budget.
     - low
     - Divider at about 20 uA with a decoupling capacitor; replica counted at 0.09 mA.
     - row ``compare_kick`` (every corner); row ``power_active``

3. Second reading
=================

The cases of the second reading are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In power-down tune_ctrl's reset state could turn the discharge switch on, and the
       replica bank would draw about 80 uA from vdda.
     - high
     - pd (and bias_ok low) force dis, en and ready to 0 asynchronously, with or without
       a clock.
     - row ``idd_powerdown`` runs the whole macro with the logic in reset;
       cases ``pd_async_search`` and ``bias_ok_async_*`` of the logic bench
       (clock stopped)
   * - R2
     - vddd rising after vdda leaves the logic in a random state with ready high.
     - high
     - bias_ok also watches vddd, so the logic stays in reset until both supplies are good.
     - row ``powerup_order`` (tt, vddd last and a vddd dip)
   * - R3
     - A slow supply ramp tunes near the bias_ok threshold instead of at 1.62 V.
     - medium
     - Comparator delay and switch Ron are to hold down to the lowest vdda at which
       bias_ok rises.
     - rows ``compare_delay_shift_low`` and ``compare_kick_low`` (slow, 1.45 V) and
       ``slow_ramp`` (slow, both supplies stalled at 1.52 V through the tuning), from the
       review of the first landing (L9)
   * - R4
     - The model bench cannot see a model that tunes to the wrong code.
     - medium
     - The model bench tunes the whole macro on transistors at the same corner and compares
       the model's final code with the transistors' code.
     - row ``model_code_match`` (every corner, at most one code) beside ``model_cutoff``
   * - R5
     - A retune level held until ready returns can deadlock or repeat the tuning.
     - medium
     - Each synchronised rising edge of retune starts exactly one tuning.
     - cases ``retune_pulse_*``, ``retune_level_one_tuning`` and
       ``retune_release_no_tuning`` of the logic bench

4. Review of the first landing
==============================

The first landed cut was read by three further readings: one of its netlists and waveforms,
one of the tracking and the supply ramp with a nodal model of the banks, and one that built
the project from a clean clone. The table gives each finding, its severity, the fix taken
and the row or run that covers it. Figures name their runs in the design failures,
the crossings and the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The op-amp's outputs sit at vss for 6 us after pd falls at slow.
     - high
     - A start-up path pulls both first-stage outputs down while both op-amp outputs are
       low, and is open in power-down.
     - row ``opamp_start`` (every corner, at most 3 us)
   * - L2
     - The comparator rows pass only on an ideal 10 uA bias.
     - high
     - The folded cascode shifted by +1.81 ns (slow) and -1.84 ns (fast) on the bias
       block, and by 16.3 ns at 1.45 V. It is replaced by three resistor-loaded stages,
       whose gains follow ratios of poly resistors, and an output stage on a Vgs-over-R
       current of its own (failures, section 9.1). This departs from the folded-cascode
       comparator of the specification and the plan. Three attempts at a folded-cascode
       input stage missed the kick and offset rows (failures, section 9.4), so the
       departure stands open in the pending list.
     - row ``compare_delay_shift`` (every corner) on the compare bench fed by the bias block
   * - L3
     - vhalf creeps by up to 8.5 mV during a charge phase, and the kick row looks only 1 ns
       before the crossing.
     - medium
     - Divider of 7.4 kohm Thevenin with 16 pF of decoupling, opened by one switch at
       its ground end, and cross-coupled plates that return the input pair's gate charge
       (failures, section 9.2).
     - row ``compare_kick`` (every corner), now the change of vhalf from the release to the
       crossing after the 4 us settle
   * - L4
     - Tails, folding sources and cascodes keep 59 to 98 mV above Vdsat on the real bias.
     - medium
     - Op-amp tail 144 mV and CMFB tail 156 mV at slow (larger input and error pairs at a
       lower current density). The new comparator runs at 1.45 V at slow (rows
       ``compare_delay_shift_low`` and ``compare_kick_low``).
     - the crossings (orchid_tune crossings, section 2) and the mismatch rows
   * - L5
     - The supply-ramp run never runs hot.
     - medium
     - None needed in the design.
     - row ``powerup_cutoff`` at tt, slow and fast
   * - L6
     - The offset row is one-sided; mean less 3 sigma was -1.97 mV.
     - medium
     - None beyond the row: the new comparator's 3-sigma range is -1.28 to 1.13 mV
       (``.ci/run`` on commit 22f6dcc, 30 samples at tt).
     - row ``compare_offset`` with ``min = -1.5`` (30 samples, tt)
   * - L7
     - Filter and replica disagree from code to code by about 1 % in use.
     - high
     - Impedance at a quarter of the first cut's (R 4.7 kohm, C2 16 pF, Cx 36 pF, Crep
       148 units), quarter-size dummy channels on vrep driven by the complements, R2's
       switches kept at the virtual ground. Full-size dummies made the in-use spread
       worse (failures, section 7.4).
     - row ``track_in_use`` (tt, at most 0.6 %); ``make track-corners`` at slow and fast,
       recorded in the README; row ``track_spread`` kept with its reference at DC and
       pending
   * - L8
     - The poly's perimeter capacitance is simulated nowhere.
     - high
     - tools/core_netlist.py adds the kit's perimeter term, with each corner's coefficient,
       to every res_high_po of Magic's extraction of the drawn core, which every bench of
       the macro simulates.
     - rows ``track_in_use`` and ``track_spread``, and every row of the macro
   * - L9
     - A slow supply ramp tunes at 1.50 V and lands outside 3 %.
     - high
     - The comparator works down to 1.45 V: a low-Vt switch on its bias input, resistor
       loads, and the divider's one switch at the ground end with full gate drive.
     - rows ``compare_delay_shift_low`` and ``compare_kick_low`` (slow, 1.45 V) and
       ``slow_ramp`` (slow, supplies stalled through the tuning)
   * - L10
     - The passive and temperature crossings need an RC range of 1.833, beyond 6 bits with
       1.2 % steps (1.756).
     - medium
     - None inside the 6-bit code.
     - cases ``passives_high`` and ``passives_low`` of the crossings, listed in
       ``signoff/pending``
   * - L11
     - Set-up works only through tools already installed, d_cosim is not checked, and
       ``make tune`` runs six simulations.
     - low
     - Python packages in a virtual environment under build/, python3-venv from Debian where
       missing, a d_cosim preflight that fails with a message, and ``make tune`` at the
       nominal sample with one line of output.
     - ``make tune`` on a clean clone with an empty HOME (README), and ``.ci/run``
   * - L12
     - vdda and vddd at opposite ends are not run.
     - low
     - The benches take the logic supply from the corner's vddd.
     - cases ``analog_high`` and ``logic_high`` of the crossings

5. Review of the second and third landings
==========================================

The second and third landings were read against the specification: the sign-off changes,
the comparator, op-amp, lpf, replica, bias block, bank generator and layout script, the
benches, tune_ctrl and the model, the wake-up waveforms of the tune bench, and 108
fixed-seed samples of the supply monitor at fast. The table gives each finding, its
severity, the fix taken or the reason for none, and the row or run that covers it. Figures
name their runs in the design failures (sections 12 to 14) and in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The comparator is three resistor-loaded stages, not the folded cascode of the
       specification.
     - high
     - Five more folded-cascode input stages were tried ahead of the chain (failures,
       sections 12.2 to 12.4, 12.6 and 12.7), on MOS decoupling of vhalf, degenerated
       folding sources, offset-sized devices and the four-period first discharge of M2.
       Each missed a row that the chain meets. The best met the kick rows and the delay
       shift at tt, slow and fast, but shifted by +1.53 ns at slow and 1.45 V and spread
       its offset to -1.51 to +1.58 mV (3 sigma). The chain stays, and the departure
       stands open with those figures.
     - ``comparator_folded_cascode`` in ``signoff/pending``; rows
       ``compare_delay_shift``, ``compare_delay_shift_low``, ``compare_kick``,
       ``compare_kick_low`` and ``compare_offset`` on the chain
   * - M2
     - The tuning power has 7 % of margin at tt, and the replica bank draws vdda/R into
       the discharge switch for half of each SAR period.
     - medium
     - One reference period of discharge in each SAR period (five periods instead of
       eight), so the search takes 4.4 us instead of 7 us. The first discharge of a
       search, which follows the settle with the replica at vdda, starts four periods
       early, so the comparator's gate charge has left vhalf by the first release
       (failures, section 12.5). The charge phase draws nearly the bank current as
       well, so the power while tuning fell only from 2.78 to 2.73 mW at tt.
     - row ``power_active``; stretch rows ``power_tuning`` and ``power_ready`` print the
       power while tuning and after ready at every corner; the logic bench's SAR
       scoreboard times each discharge
   * - M3
     - Only the resistor core is drawn, so the capacitors' bottom-plate and wiring
       capacitance and the gradient between Crep and the filter's capacitors are unknown,
       and the op-amp has no layout.
     - high
     - C2p, C2n, Cx and Crep are drawn as one array, cap_core (layout/cap_core.py), with
       the replica's and the filter's units in a common-centroid order, a ring of dummy
       units and each bottom plate on its low-impedance node. Every bench of the macro
       simulates its extraction beside the extracted rbank_core, and the estimated wire
       loads on its nets are gone from the top level. The op-amp, opamp_fd
       (layout/opamp_fd.py), is drawn with a common-centroid input pair and error pair,
       interdigitated second-stage halves and loads, dummy fingers, tap rings, and its
       Miller capacitors, nulling resistors and sense network mirrored between the two
       halves. Every bench of the macro that holds the op-amp simulates its extraction.
     - ``signoff/cap_core.toml``: DRC, LVS, extraction, LEF and the locked row
       ``cap_ratio_extracted`` at every corner, and the fault ``vrep_exit_shorted``;
       ``signoff/opamp_fd.toml``: DRC, LVS, extraction, LEF and the locked row
       ``pm_filter_extracted`` at every corner, and the fault ``opamp_input_finger_swapped``
   * - M4
     - The tuned cutoff drifts by -0.055 %/K, and a retune moves the filter's banks
       through the whole search while the signal passes.
     - medium
     - None yet (beyond the specification). The search is now 4.4 us long instead of
       7 us. A retune on the replica bank alone is planned.
     - ``background_retune`` in ``signoff/pending``; ``make drift``
   * - M5
     - ``make track-corners`` and ``make crossings`` exit 0 after a failed run; the
       datasheet repeats a sentence and gives neither the area nor the power after ready.
     - low
     - Both targets stop on a failed run (``make crossings`` after writing its table);
       the sentence is gone; the datasheet gives the drawn core's area and the power
       while tuning and after ready at each corner.
     - a run of each target with a ``signoff`` that exits 1 first on PATH (failures,
       section 14.1); the datasheet's table
   * - M6
     - bias_ok's rising threshold on vddd reaches the minimum supply on about one die in
       a hundred at fast, and a 50 ns dip on vddd resets the search.
     - high
     - A bandgap reference that does not follow the supply, comparators with 20/5 low-Vt
       inputs, re-centred dividers, and a filter that lets bias_ok rise after about
       1.2 us and fall after about 0.8 us (failures, section 13).
     - rows ``monitor_rise_*`` and ``monitor_fall_*`` (30 samples at tt and fast, nominal
       at the other corners, the other supply at 1.62 V and 1.98 V), ``dip_bias_ok``,
       ``powerup_supplies_apart``, ``dip_ready_falls`` and ``dip_code_shift``
   * - M7
     - The phase margin is read at code 32 only, and a dead op-amp would read well in the
       THD and noise benches.
     - medium
     - The loop bench reads both loops at codes 0, 32 and 63 and reports the worst; the
       THD bench fails unless its output is 1.2 Vpp within 5 %, the noise bench unless
       its passband gain is within 5 % of one.
     - rows ``pm_filter``, ``pm_cmfb``, ``thd`` and ``noise``; broken copies of both
       decks failed (failures, section 14.3)
   * - M8
     - The extracted core counts the replica dummies' junction area twice, about 0.15 pF
       on vrep.
     - low
     - tools/core_netlist.py takes the junctions of a device whose drain and source share
       a net from its drawn strips, each counted once. The tuned code did not move, so
       Crep keeps 148 units.
     - unit tests of tools/core_netlist.py; the node's junction capacitance against a hand
       count (failures, section 14.4)
   * - M9
     - The layout is described as interleaved, but its rows are mirror-symmetric.
     - low
     - The layout script, the datasheet and the README say what is drawn.
     - no row needed
   * - M10
     - A stuck comparator ends the search on code 0 or 63 and raises ready with a wrong
       code.
     - medium
     - None yet (a mode beyond the specification, planned with the background retune).
     - ``range_flag`` in ``signoff/pending``
   * - pd
     - pd raised in the middle of the search had run only on the model.
     - medium
     - None needed: pd resets tune_ctrl at once and the wake-up restarts.
     - rows ``pd_pulse_cutoff`` and ``pd_pulse_ready`` (tune bench at tt, pd high for
       1 us in the third SAR period)

6. Review of the fourth to sixth landings
=========================================

The fourth to sixth landings were read against the specification: the three drawn-block
configurations, the monitor rows, the comparator, bias block, replica and top level, the
compare bench, the layout pictures and the datasheet. The table gives each finding, its
severity, the fix taken or the reason for none, and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The op-amp's own loop deck reads the bank and array schematics, so its row does not
       read the macro's network, and the filter loop keeps less than 2 deg of margin at
       fast (56.85 deg in the CI run of commit 7eeac58).
     - high
     - None yet.
     - ``opamp_row_network`` in ``signoff/pending``; row ``pm_filter``
   * - N2
     - Datasheet figures and rules that no run makes: the op-amp's start, the largest tuned
       error, the retune time, the error's slope beyond the range, the code at ready and a
       retune edge during a tuning.
     - medium
     - The op-amp's start reads 0.48 us, as the row of the datasheet's section 4. The
       others are not corrected yet.
     - ``datasheet_rules`` in ``signoff/pending``; row ``opamp_start``
   * - N3
     - The routes between the drawn blocks carry no load in the top level.
     - medium
     - None yet.
     - ``route_loads`` in ``signoff/pending``
   * - N4
     - CI time has no margin on a slower host.
     - medium
     - None yet.
     - ``ci_time`` in ``signoff/pending``
   * - N5
     - Power-down with the supplies apart is not run.
     - low
     - None yet.
     - ``powerdown_supplies_apart`` in ``signoff/pending``
   * - N6
     - The replica's discharge current returns through vssa, unseen with ideal supplies.
     - low
     - None yet, planned with the drawn replica.
     - ``replica_ground_return`` in ``signoff/pending``
   * - ports
     - bias_ok rising far below the supply range, the output load and the input source
       were left unstated.
     - medium
     - Stated in the datasheet's sections 2, 3.1 and 4 and the README's ports.
     - no row binds below 1.62 V
