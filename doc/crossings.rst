.. Written by tools/crossings.py from one run of make crossings. Do not edit.

==============================
orchid_tune crossings
==============================

1. Cases
========

The cases below cross the ranges of the specification where the locked corners do not. Every figure comes from one run of
``signoff sim crossings/crossings.toml bank loop compare startup standby opamp_start tune --corner CASE --samples 0`` (``make crossings``), with the drawn core as the benches of the macro simulate it and the other blocks on their schematics. Rows taken over mismatch samples are left out, since the crossings run the nominal sample only, and so are rows that set their own supply, since each case fixes its supplies.

.. list-table::
   :header-rows: 1

   * - Case
     - Conditions
     - Tuned code
   * - slow_hot
     - ss, vdda 1.62 V, vddd 1.62 V, 105 C, passives typical
     - 31
   * - fast_hot_low
     - ff, vdda 1.62 V, vddd 1.62 V, 105 C, passives typical
     - 39
   * - fast_cold_high
     - ff, vdda 1.98 V, vddd 1.98 V, -40 C, passives typical
     - 29
   * - passives_high
     - ff, vdda 1.98 V, vddd 1.98 V, 105 C, passives high
     - 63
   * - passives_low
     - ss, vdda 1.62 V, vddd 1.62 V, -40 C, passives low
     - 0
   * - analog_high
     - tt, vdda 1.98 V, vddd 1.62 V, 27 C, passives typical
     - 29
   * - logic_high
     - tt, vdda 1.62 V, vddd 1.98 V, 27 C, passives typical
     - 29

2. Results
==========

Each figure below is the row's figure at the case, judged against the row's limit. The command of a line is ``signoff sim crossings/crossings.toml BENCH --corner CASE --samples 0``.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Row
     - Where
     - Figure
     - Limit
     - Status
   * - slow_hot
     - tune
     - function_typical
     - slow_hot
     - 0.4322
     - at least -3, at most 3 %
     - met
   * - slow_hot
     - tune
     - function
     - slow_hot
     - 0.4322
     - at least -3, at most 3 %
     - met
   * - slow_hot
     - tune
     - wakeup
     - slow_hot
     - 12
     - at most 20 us
     - met
   * - slow_hot
     - loop
     - pm_filter
     - slow_hot
     - 66.01
     - at least 55 deg
     - met
   * - slow_hot
     - loop
     - pm_cmfb
     - slow_hot
     - 62.87
     - at least 50 deg
     - met
   * - slow_hot
     - tune
     - power_active
     - slow_hot
     - 2.661
     - at most 3 mW
     - met
   * - slow_hot
     - standby
     - idd_powerdown
     - slow_hot
     - 0.03645
     - at most 2 uA
     - met
   * - slow_hot
     - startup
     - bias_startup
     - slow_hot
     - 0.5289
     - at most 20 us
     - met
   * - slow_hot
     - bank
     - bank_span
     - slow_hot
     - 1.714
     - at least 1.6667
     - met
   * - slow_hot
     - bank
     - bank_step
     - slow_hot
     - 1.133
     - at most 1.2 %
     - met
   * - slow_hot
     - compare
     - compare_delay_shift
     - slow_hot
     - 0.687
     - at least -1.5, at most 1.5 ns
     - met
   * - slow_hot
     - compare
     - compare_kick
     - slow_hot
     - 0.0852
     - at most 1 mV
     - met
   * - slow_hot
     - opamp_start
     - opamp_start
     - slow_hot
     - 0.2018
     - at most 3 us
     - met
   * - fast_hot_low
     - tune
     - function_typical
     - fast_hot_low
     - 0.2281
     - at least -3, at most 3 %
     - met
   * - fast_hot_low
     - tune
     - function
     - fast_hot_low
     - 0.2281
     - at least -3, at most 3 %
     - met
   * - fast_hot_low
     - tune
     - wakeup
     - fast_hot_low
     - 11.88
     - at most 20 us
     - met
   * - fast_hot_low
     - loop
     - pm_filter
     - fast_hot_low
     - 66.8
     - at least 55 deg
     - met
   * - fast_hot_low
     - loop
     - pm_cmfb
     - fast_hot_low
     - 64.68
     - at least 50 deg
     - met
   * - fast_hot_low
     - tune
     - power_active
     - fast_hot_low
     - 2.639
     - at most 3 mW
     - met
   * - fast_hot_low
     - standby
     - idd_powerdown
     - fast_hot_low
     - 0.4336
     - at most 2 uA
     - met
   * - fast_hot_low
     - startup
     - bias_startup
     - fast_hot_low
     - 0.4344
     - at most 20 us
     - met
   * - fast_hot_low
     - bank
     - bank_span
     - fast_hot_low
     - 1.714
     - at least 1.6667
     - met
   * - fast_hot_low
     - bank
     - bank_step
     - fast_hot_low
     - 1.134
     - at most 1.2 %
     - met
   * - fast_hot_low
     - compare
     - compare_delay_shift
     - fast_hot_low
     - 0.706
     - at least -1.5, at most 1.5 ns
     - met
   * - fast_hot_low
     - compare
     - compare_kick
     - fast_hot_low
     - 0.1183
     - at most 1 mV
     - met
   * - fast_hot_low
     - opamp_start
     - opamp_start
     - fast_hot_low
     - 0.148
     - at most 3 us
     - met
   * - fast_cold_high
     - tune
     - function_typical
     - fast_cold_high
     - -0.7085
     - at least -3, at most 3 %
     - met
   * - fast_cold_high
     - tune
     - function
     - fast_cold_high
     - -0.7085
     - at least -3, at most 3 %
     - met
   * - fast_cold_high
     - tune
     - wakeup
     - fast_cold_high
     - 12
     - at most 20 us
     - met
   * - fast_cold_high
     - loop
     - pm_filter
     - fast_cold_high
     - 67.39
     - at least 55 deg
     - met
   * - fast_cold_high
     - loop
     - pm_cmfb
     - fast_cold_high
     - 66.22
     - at least 50 deg
     - met
   * - fast_cold_high
     - tune
     - power_active
     - fast_cold_high
     - 2.888
     - at most 3 mW
     - met
   * - fast_cold_high
     - standby
     - idd_powerdown
     - fast_cold_high
     - 0.007058
     - at most 2 uA
     - met
   * - fast_cold_high
     - startup
     - bias_startup
     - fast_cold_high
     - 0.4977
     - at most 20 us
     - met
   * - fast_cold_high
     - bank
     - bank_span
     - fast_cold_high
     - 1.715
     - at least 1.6667
     - met
   * - fast_cold_high
     - bank
     - bank_step
     - fast_cold_high
     - 1.135
     - at most 1.2 %
     - met
   * - fast_cold_high
     - compare
     - compare_delay_shift
     - fast_cold_high
     - -0.471
     - at least -1.5, at most 1.5 ns
     - met
   * - fast_cold_high
     - compare
     - compare_kick
     - fast_cold_high
     - 0.1368
     - at most 1 mV
     - met
   * - fast_cold_high
     - opamp_start
     - opamp_start
     - fast_cold_high
     - 0.1485
     - at most 3 us
     - met
   * - passives_high
     - tune
     - function_typical
     - passives_high
     - -6.637
     - at least -3, at most 3 %
     - missed
   * - passives_high
     - tune
     - function
     - passives_high
     - -6.637
     - at least -3, at most 3 %
     - missed
   * - passives_high
     - tune
     - wakeup
     - passives_high
     - 12
     - at most 20 us
     - met
   * - passives_high
     - loop
     - pm_filter
     - passives_high
     - 70.1
     - at least 55 deg
     - met
   * - passives_high
     - loop
     - pm_cmfb
     - passives_high
     - 68.21
     - at least 50 deg
     - met
   * - passives_high
     - tune
     - power_active
     - passives_high
     - 3.19
     - at most 3 mW
     - missed
   * - passives_high
     - standby
     - idd_powerdown
     - passives_high
     - 0.8016
     - at most 2 uA
     - met
   * - passives_high
     - startup
     - bias_startup
     - passives_high
     - 0.5503
     - at most 20 us
     - met
   * - passives_high
     - bank
     - bank_span
     - passives_high
     - 1.715
     - at least 1.6667
     - met
   * - passives_high
     - bank
     - bank_step
     - passives_high
     - 1.135
     - at most 1.2 %
     - met
   * - passives_high
     - compare
     - compare_delay_shift
     - passives_high
     - 1.553
     - at least -1.5, at most 1.5 ns
     - missed
   * - passives_high
     - compare
     - compare_kick
     - passives_high
     - 0.0295
     - at most 1 mV
     - met
   * - passives_high
     - opamp_start
     - opamp_start
     - passives_high
     - 0.1233
     - at most 3 us
     - met
   * - passives_low
     - tune
     - function_typical
     - passives_low
     - 5.718
     - at least -3, at most 3 %
     - missed
   * - passives_low
     - tune
     - function
     - passives_low
     - 5.718
     - at least -3, at most 3 %
     - missed
   * - passives_low
     - tune
     - wakeup
     - passives_low
     - 12
     - at most 20 us
     - met
   * - passives_low
     - loop
     - pm_filter
     - passives_low
     - 62.5
     - at least 55 deg
     - met
   * - passives_low
     - loop
     - pm_cmfb
     - passives_low
     - 58.95
     - at least 50 deg
     - met
   * - passives_low
     - tune
     - power_active
     - passives_low
     - 2.436
     - at most 3 mW
     - met
   * - passives_low
     - standby
     - idd_powerdown
     - passives_low
     - 0.003567
     - at most 2 uA
     - met
   * - passives_low
     - startup
     - bias_startup
     - passives_low
     - 0.5499
     - at most 20 us
     - met
   * - passives_low
     - bank
     - bank_span
     - passives_low
     - 1.712
     - at least 1.6667
     - met
   * - passives_low
     - bank
     - bank_step
     - passives_low
     - 1.132
     - at most 1.2 %
     - met
   * - passives_low
     - compare
     - compare_delay_shift
     - passives_low
     - -1.009
     - at least -1.5, at most 1.5 ns
     - met
   * - passives_low
     - compare
     - compare_kick
     - passives_low
     - 0.3511
     - at most 1 mV
     - met
   * - passives_low
     - opamp_start
     - opamp_start
     - passives_low
     - 0.2825
     - at most 3 us
     - met
   * - analog_high
     - tune
     - function_typical
     - analog_high
     - -0.0988
     - at least -3, at most 3 %
     - met
   * - analog_high
     - tune
     - function
     - analog_high
     - -0.0988
     - at least -3, at most 3 %
     - met
   * - analog_high
     - tune
     - wakeup
     - analog_high
     - 12
     - at most 20 us
     - met
   * - analog_high
     - loop
     - pm_filter
     - analog_high
     - 66.44
     - at least 55 deg
     - met
   * - analog_high
     - loop
     - pm_cmfb
     - analog_high
     - 65.25
     - at least 50 deg
     - met
   * - analog_high
     - tune
     - power_active
     - analog_high
     - 3.242
     - at most 3 mW
     - missed
   * - analog_high
     - standby
     - idd_powerdown
     - analog_high
     - 0.0117
     - at most 2 uA
     - met
   * - analog_high
     - startup
     - bias_startup
     - analog_high
     - 0.5103
     - at most 20 us
     - met
   * - analog_high
     - bank
     - bank_span
     - analog_high
     - 1.715
     - at least 1.6667
     - met
   * - analog_high
     - bank
     - bank_step
     - analog_high
     - 1.135
     - at most 1.2 %
     - met
   * - analog_high
     - compare
     - compare_delay_shift
     - analog_high
     - -0.049
     - at least -1.5, at most 1.5 ns
     - met
   * - analog_high
     - compare
     - compare_kick
     - analog_high
     - 0.0616
     - at most 1 mV
     - met
   * - analog_high
     - opamp_start
     - opamp_start
     - analog_high
     - 0.1478
     - at most 3 us
     - met
   * - logic_high
     - tune
     - function_typical
     - logic_high
     - -0.1732
     - at least -3, at most 3 %
     - met
   * - logic_high
     - tune
     - function
     - logic_high
     - -0.1732
     - at least -3, at most 3 %
     - met
   * - logic_high
     - tune
     - wakeup
     - logic_high
     - 12
     - at most 20 us
     - met
   * - logic_high
     - loop
     - pm_filter
     - logic_high
     - 66.23
     - at least 55 deg
     - met
   * - logic_high
     - loop
     - pm_cmfb
     - logic_high
     - 63.03
     - at least 50 deg
     - met
   * - logic_high
     - tune
     - power_active
     - logic_high
     - 2.348
     - at most 3 mW
     - met
   * - logic_high
     - standby
     - idd_powerdown
     - logic_high
     - 0.008552
     - at most 2 uA
     - met
   * - logic_high
     - startup
     - bias_startup
     - logic_high
     - 0.5191
     - at most 20 us
     - met
   * - logic_high
     - bank
     - bank_span
     - logic_high
     - 1.714
     - at least 1.6667
     - met
   * - logic_high
     - bank
     - bank_step
     - logic_high
     - 1.134
     - at most 1.2 %
     - met
   * - logic_high
     - compare
     - compare_delay_shift
     - logic_high
     - 0.084
     - at least -1.5, at most 1.5 ns
     - met
   * - logic_high
     - compare
     - compare_kick
     - logic_high
     - 0.1379
     - at most 1 mV
     - met
   * - logic_high
     - opamp_start
     - opamp_start
     - logic_high
     - 0.2122
     - at most 3 us
     - met
