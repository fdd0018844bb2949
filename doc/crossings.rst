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
     - 0.4317
     - at least -3, at most 3 %
     - met
   * - slow_hot
     - tune
     - function
     - slow_hot
     - 0.4317
     - at least -3, at most 3 %
     - met
   * - slow_hot
     - tune
     - wakeup
     - slow_hot
     - 12.13
     - at most 20 us
     - met
   * - slow_hot
     - loop
     - pm_filter
     - slow_hot
     - 64.04
     - at least 55 deg
     - met
   * - slow_hot
     - loop
     - pm_cmfb
     - slow_hot
     - 60.57
     - at least 50 deg
     - met
   * - slow_hot
     - tune
     - power_active
     - slow_hot
     - 2.636
     - at most 3 mW
     - met
   * - slow_hot
     - standby
     - idd_powerdown
     - slow_hot
     - 0.03598
     - at most 2 uA
     - met
   * - slow_hot
     - startup
     - bias_startup
     - slow_hot
     - 3.463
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
     - tune
     - pd_pulse_cutoff
     - slow_hot pulse=1
     - 0.4317
     - at least -3, at most 3 %
     - met
   * - slow_hot
     - tune
     - pd_pulse_ready
     - slow_hot pulse=1
     - 1
     - at least 1, at most 1
     - met
   * - slow_hot
     - compare
     - compare_delay_shift
     - slow_hot
     - 0.676
     - at least -1.5, at most 1.5 ns
     - met
   * - slow_hot
     - compare
     - compare_kick
     - slow_hot
     - 0.2918
     - at most 1 mV
     - met
   * - slow_hot
     - tune
     - power_tuning
     - slow_hot
     - 2.636
     - 
     - met (stretch)
   * - slow_hot
     - tune
     - power_ready
     - slow_hot
     - 1.575
     - 
     - met (stretch)
   * - slow_hot
     - startup
     - dip_bias_ok
     - slow_hot
     - 0
     - at most 0
     - met
   * - slow_hot
     - opamp_start
     - opamp_start
     - slow_hot
     - 0.2077
     - at most 3 us
     - met
   * - fast_hot_low
     - tune
     - function_typical
     - fast_hot_low
     - 0.2277
     - at least -3, at most 3 %
     - met
   * - fast_hot_low
     - tune
     - function
     - fast_hot_low
     - 0.2277
     - at least -3, at most 3 %
     - met
   * - fast_hot_low
     - tune
     - wakeup
     - fast_hot_low
     - 12.13
     - at most 20 us
     - met
   * - fast_hot_low
     - loop
     - pm_filter
     - fast_hot_low
     - 64.73
     - at least 55 deg
     - met
   * - fast_hot_low
     - loop
     - pm_cmfb
     - fast_hot_low
     - 62.39
     - at least 50 deg
     - met
   * - fast_hot_low
     - tune
     - power_active
     - fast_hot_low
     - 2.615
     - at most 3 mW
     - met
   * - fast_hot_low
     - standby
     - idd_powerdown
     - fast_hot_low
     - 0.4359
     - at most 2 uA
     - met
   * - fast_hot_low
     - startup
     - bias_startup
     - fast_hot_low
     - 3.444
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
     - tune
     - pd_pulse_cutoff
     - fast_hot_low pulse=1
     - 0.2277
     - at least -3, at most 3 %
     - met
   * - fast_hot_low
     - tune
     - pd_pulse_ready
     - fast_hot_low pulse=1
     - 1
     - at least 1, at most 1
     - met
   * - fast_hot_low
     - compare
     - compare_delay_shift
     - fast_hot_low
     - 0.714
     - at least -1.5, at most 1.5 ns
     - met
   * - fast_hot_low
     - compare
     - compare_kick
     - fast_hot_low
     - 0.342
     - at most 1 mV
     - met
   * - fast_hot_low
     - tune
     - power_tuning
     - fast_hot_low
     - 2.615
     - 
     - met (stretch)
   * - fast_hot_low
     - tune
     - power_ready
     - fast_hot_low
     - 1.558
     - 
     - met (stretch)
   * - fast_hot_low
     - startup
     - dip_bias_ok
     - fast_hot_low
     - 0
     - at most 0
     - met
   * - fast_hot_low
     - opamp_start
     - opamp_start
     - fast_hot_low
     - 0.1512
     - at most 3 us
     - met
   * - fast_cold_high
     - tune
     - function_typical
     - fast_cold_high
     - -0.7087
     - at least -3, at most 3 %
     - met
   * - fast_cold_high
     - tune
     - function
     - fast_cold_high
     - -0.7087
     - at least -3, at most 3 %
     - met
   * - fast_cold_high
     - tune
     - wakeup
     - fast_cold_high
     - 11.13
     - at most 20 us
     - met
   * - fast_cold_high
     - loop
     - pm_filter
     - fast_cold_high
     - 65.35
     - at least 55 deg
     - met
   * - fast_cold_high
     - loop
     - pm_cmfb
     - fast_cold_high
     - 63.87
     - at least 50 deg
     - met
   * - fast_cold_high
     - tune
     - power_active
     - fast_cold_high
     - 2.842
     - at most 3 mW
     - met
   * - fast_cold_high
     - standby
     - idd_powerdown
     - fast_cold_high
     - 0.006748
     - at most 2 uA
     - met
   * - fast_cold_high
     - startup
     - bias_startup
     - fast_cold_high
     - 2.492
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
     - tune
     - pd_pulse_cutoff
     - fast_cold_high pulse=1
     - -0.7088
     - at least -3, at most 3 %
     - met
   * - fast_cold_high
     - tune
     - pd_pulse_ready
     - fast_cold_high pulse=1
     - 1
     - at least 1, at most 1
     - met
   * - fast_cold_high
     - compare
     - compare_delay_shift
     - fast_cold_high
     - -0.468
     - at least -1.5, at most 1.5 ns
     - met
   * - fast_cold_high
     - compare
     - compare_kick
     - fast_cold_high
     - 0.0924
     - at most 1 mV
     - met
   * - fast_cold_high
     - tune
     - power_tuning
     - fast_cold_high
     - 2.842
     - 
     - met (stretch)
   * - fast_cold_high
     - tune
     - power_ready
     - fast_cold_high
     - 1.471
     - 
     - met (stretch)
   * - fast_cold_high
     - startup
     - dip_bias_ok
     - fast_cold_high
     - 0
     - at most 0
     - met
   * - fast_cold_high
     - opamp_start
     - opamp_start
     - fast_cold_high
     - 0.138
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
     - 11.5
     - at most 20 us
     - met
   * - passives_high
     - loop
     - pm_filter
     - passives_high
     - 68.02
     - at least 55 deg
     - met
   * - passives_high
     - loop
     - pm_cmfb
     - passives_high
     - 65.86
     - at least 50 deg
     - met
   * - passives_high
     - tune
     - power_active
     - passives_high
     - 3.158
     - at most 3 mW
     - missed
   * - passives_high
     - standby
     - idd_powerdown
     - passives_high
     - 0.8037
     - at most 2 uA
     - met
   * - passives_high
     - startup
     - bias_startup
     - passives_high
     - 2.848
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
     - tune
     - pd_pulse_cutoff
     - passives_high pulse=1
     - -6.637
     - at least -3, at most 3 %
     - missed
   * - passives_high
     - tune
     - pd_pulse_ready
     - passives_high pulse=1
     - 1
     - at least 1, at most 1
     - met
   * - passives_high
     - compare
     - compare_delay_shift
     - passives_high
     - 1.56
     - at least -1.5, at most 1.5 ns
     - missed
   * - passives_high
     - compare
     - compare_kick
     - passives_high
     - 0.6237
     - at most 1 mV
     - met
   * - passives_high
     - tune
     - power_tuning
     - passives_high
     - 3.158
     - 
     - met (stretch)
   * - passives_high
     - tune
     - power_ready
     - passives_high
     - 1.783
     - 
     - met (stretch)
   * - passives_high
     - startup
     - dip_bias_ok
     - passives_high
     - 0
     - at most 0
     - met
   * - passives_high
     - opamp_start
     - opamp_start
     - passives_high
     - 0.1219
     - at most 3 us
     - met
   * - passives_low
     - tune
     - function_typical
     - passives_low
     - 5.717
     - at least -3, at most 3 %
     - missed
   * - passives_low
     - tune
     - function
     - passives_low
     - 5.717
     - at least -3, at most 3 %
     - missed
   * - passives_low
     - tune
     - wakeup
     - passives_low
     - 11.25
     - at most 20 us
     - met
   * - passives_low
     - loop
     - pm_filter
     - passives_low
     - 60.67
     - at least 55 deg
     - met
   * - passives_low
     - loop
     - pm_cmfb
     - passives_low
     - 56.64
     - at least 50 deg
     - met
   * - passives_low
     - tune
     - power_active
     - passives_low
     - 2.39
     - at most 3 mW
     - met
   * - passives_low
     - standby
     - idd_powerdown
     - passives_low
     - 0.003572
     - at most 2 uA
     - met
   * - passives_low
     - startup
     - bias_startup
     - passives_low
     - 2.525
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
     - tune
     - pd_pulse_cutoff
     - passives_low pulse=1
     - 5.717
     - at least -3, at most 3 %
     - missed
   * - passives_low
     - tune
     - pd_pulse_ready
     - passives_low pulse=1
     - 1
     - at least 1, at most 1
     - met
   * - passives_low
     - compare
     - compare_delay_shift
     - passives_low
     - -1.006
     - at least -1.5, at most 1.5 ns
     - met
   * - passives_low
     - compare
     - compare_kick
     - passives_low
     - 2.181
     - at most 1 mV
     - missed
   * - passives_low
     - tune
     - power_tuning
     - passives_low
     - 2.39
     - 
     - met (stretch)
   * - passives_low
     - tune
     - power_ready
     - passives_low
     - 1.312
     - 
     - met (stretch)
   * - passives_low
     - startup
     - dip_bias_ok
     - passives_low
     - 0
     - at most 0
     - met
   * - passives_low
     - opamp_start
     - opamp_start
     - passives_low
     - 0.2738
     - at most 3 us
     - met
   * - analog_high
     - tune
     - function_typical
     - analog_high
     - -0.099
     - at least -3, at most 3 %
     - met
   * - analog_high
     - tune
     - function
     - analog_high
     - -0.099
     - at least -3, at most 3 %
     - met
   * - analog_high
     - tune
     - wakeup
     - analog_high
     - 11.63
     - at most 20 us
     - met
   * - analog_high
     - loop
     - pm_filter
     - analog_high
     - 64.34
     - at least 55 deg
     - met
   * - analog_high
     - loop
     - pm_cmfb
     - analog_high
     - 62.79
     - at least 50 deg
     - met
   * - analog_high
     - tune
     - power_active
     - analog_high
     - 3.198
     - at most 3 mW
     - missed
   * - analog_high
     - standby
     - idd_powerdown
     - analog_high
     - 0.011
     - at most 2 uA
     - met
   * - analog_high
     - startup
     - bias_startup
     - analog_high
     - 2.384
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
     - tune
     - pd_pulse_cutoff
     - analog_high pulse=1
     - -0.0991
     - at least -3, at most 3 %
     - met
   * - analog_high
     - tune
     - pd_pulse_ready
     - analog_high pulse=1
     - 1
     - at least 1, at most 1
     - met
   * - analog_high
     - compare
     - compare_delay_shift
     - analog_high
     - -0.043
     - at least -1.5, at most 1.5 ns
     - met
   * - analog_high
     - compare
     - compare_kick
     - analog_high
     - 0.223
     - at most 1 mV
     - met
   * - analog_high
     - tune
     - power_tuning
     - analog_high
     - 3.198
     - 
     - met (stretch)
   * - analog_high
     - tune
     - power_ready
     - analog_high
     - 1.761
     - 
     - met (stretch)
   * - analog_high
     - startup
     - dip_bias_ok
     - analog_high
     - 0
     - at most 0
     - met
   * - analog_high
     - opamp_start
     - opamp_start
     - analog_high
     - 0.1444
     - at most 3 us
     - met
   * - logic_high
     - tune
     - function_typical
     - logic_high
     - -0.1736
     - at least -3, at most 3 %
     - met
   * - logic_high
     - tune
     - function
     - logic_high
     - -0.1736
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
     - 64.24
     - at least 55 deg
     - met
   * - logic_high
     - loop
     - pm_cmfb
     - logic_high
     - 60.75
     - at least 50 deg
     - met
   * - logic_high
     - tune
     - power_active
     - logic_high
     - 2.32
     - at most 3 mW
     - met
   * - logic_high
     - standby
     - idd_powerdown
     - logic_high
     - 0.008039
     - at most 2 uA
     - met
   * - logic_high
     - startup
     - bias_startup
     - logic_high
     - 3.266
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
     - tune
     - pd_pulse_cutoff
     - logic_high pulse=1
     - -0.1737
     - at least -3, at most 3 %
     - met
   * - logic_high
     - tune
     - pd_pulse_ready
     - logic_high pulse=1
     - 1
     - at least 1, at most 1
     - met
   * - logic_high
     - compare
     - compare_delay_shift
     - logic_high
     - 0.085
     - at least -1.5, at most 1.5 ns
     - met
   * - logic_high
     - compare
     - compare_kick
     - logic_high
     - 0.0254
     - at most 1 mV
     - met
   * - logic_high
     - tune
     - power_tuning
     - logic_high
     - 2.32
     - 
     - met (stretch)
   * - logic_high
     - tune
     - power_ready
     - logic_high
     - 1.311
     - 
     - met (stretch)
   * - logic_high
     - startup
     - dip_bias_ok
     - logic_high
     - 0
     - at most 0
     - met
   * - logic_high
     - opamp_start
     - opamp_start
     - logic_high
     - 0.213
     - at most 3 us
     - met
