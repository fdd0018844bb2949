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
