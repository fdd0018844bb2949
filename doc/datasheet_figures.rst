.. Written by tools/datasheet_plots.py from CI run of commit 31edce0. Do not edit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - tt
     - slow
     - fast
     - Other conditions
     - Source
   * - Main function at typical: tuned cutoff error, whole macro
     - at least -3, at most 3
     - %
     - -0.1286
     - 
     - 
     - 
     - transistors
   * - Main function at every corner: tuned cutoff error, whole macro
     - at least -3, at most 3
     - %
     - -0.1286
     - -0.2292
     - -0.3053
     - 
     - transistors
   * - Cutoff within 3% of 1 MHz after tuning, every corner with mismatch
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.2332 (fast sample 1); -0.2337 (fast sample 2); -0.1967 (fast sample 3); -0.2346 (fast sample 4); -0.4374 (fast sample 5); -0.1798 (slow sample 1); -0.1834 (slow sample 2); -0.0535 (slow sample 3); -0.2043 (slow sample 4); 0.4207 (slow sample 5); -0.0196 (tt sample 1); -0.0502 (tt sample 2); -0.0292 (tt sample 3); -0.01 (tt sample 4); -0.1648 (tt sample 5)
     - transistors
   * - Stretch: cutoff within 1.5% after tuning
     - at least -1.5, at most 1.5
     - %
     - 
     - 
     - 
     - -0.2332 (fast sample 1); -0.2337 (fast sample 2); -0.1967 (fast sample 3); -0.2346 (fast sample 4); -0.4374 (fast sample 5); -0.1798 (slow sample 1); -0.1834 (slow sample 2); -0.0535 (slow sample 3); -0.2043 (slow sample 4); 0.4207 (slow sample 5); -0.0196 (tt sample 1); -0.0502 (tt sample 2); -0.0292 (tt sample 3); -0.01 (tt sample 4); -0.1648 (tt sample 5)
     - transistors
   * - Wake-up to ready from an 8 MHz reference
     - at most 20
     - us
     - 12
     - 12.25
     - 11.75
     - 
     - transistors
   * - THD at 100 kHz, 1.2 Vpp differential output
     - at most -60
     - dBc
     - -88.97
     - -83.15
     - -92.83
     - 
     - transistors
   * - Stretch: THD at 100 kHz, 1.2 Vpp differential output
     - at most -70
     - dBc
     - -88.97
     - -83.15
     - -92.83
     - 
     - transistors
   * - Output noise integrated to 1 MHz, from .noise
     - at most 150
     - uV
     - 41.26
     - 
     - 
     - 
     - transistors
   * - Phase margin of the filter loop
     - at least 55
     - deg
     - 66.36
     - 69.42
     - 63.38
     - 
     - transistors
   * - Phase margin of the common-mode feedback loop
     - at least 50
     - deg
     - 64.22
     - 63.76
     - 64.24
     - 
     - transistors
   * - Active power, both supplies
     - at most 3
     - mW
     - 2.78
     - 
     - 
     - 
     - transistors
   * - Power-down current of the analog blocks
     - at most 2
     - uA
     - 
     - 
     - 0.7475
     - 
     - transistors
   * - Bias start-up from a dead state, within the wake-up time
     - at most 20
     - us
     - 0.5107
     - 0.8065
     - 0.3543
     - 
     - transistors
   * - Bank conductance span, at least 1.25/0.75 (RC product +-25%)
     - at least 1.6667
     - 
     - 1.715
     - 1.713
     - 1.715
     - 
     - transistors, core alone
   * - Largest step of the bank in RC product
     - at most 1.2
     - %
     - 1.135
     - 1.133
     - 1.135
     - 
     - transistors, core alone
   * - Model cutoff against transistors at the same corner and code
     - at least -1, at most 1
     - %
     - -0.3047
     - -0.3208
     - -0.2857
     - 
     - model against transistors
   * - Self-checking bench of the tuning logic, failures
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - transistors, core alone
   * - Reset test in Icarus, unknown outputs
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - transistors, core alone
   * - Routed logic, router violations
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - transistors, core alone
   * - Worst setup slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 97.28
     - 
     - 
     - 
     - transistors, core alone
   * - Worst hold slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 0.0966
     - 
     - 
     - 
     - transistors, core alone
   * - Logic leakage at the fast corner, from Liberty
     - none
     - nW
     - 2014
     - 
     - 
     - 
     - transistors, core alone
   * - Tuned cutoff after both supplies ramp over 20 us with pd held low (DR1)
     - at least -3, at most 3
     - %
     - -0.1286
     - -0.2297
     - -0.3053
     - 
     - transistors
   * - Tuned cutoff with vddd rising last, and after a dip on vddd alone (R2)
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.1286 (tt order=1); -0.1297 (tt order=2)
     - transistors
   * - Tuned cutoff after both supplies stall at 1.52 V through the tuning and then rise to 1.62 V
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.2292 (slow order=3)
     - transistors
   * - Replica crossing time times lpf cutoff over all 64 codes, peak to peak, -3 dB from DC (DR4)
     - at most 0.6
     - %
     - 1.529
     - 
     - 
     - 
     - transistors
   * - Replica crossing time times lpf cutoff, capacitors scaled to 1 MHz at each code, peak to peak (L7, L8)
     - at most 0.6
     - %
     - 
     - 
     - 
     - 0.4352 (tt use=1)
     - transistors
   * - Comparator delay on the replica ramp, on the bias block's current, shift from its typical value (DR3)
     - at least -1.5, at most 1.5
     - ns
     - -0.006
     - 0.634
     - -0.308
     - 
     - transistors
   * - Comparator delay shift with both supplies at 1.45 V
     - at least -1.5, at most 1.5
     - ns
     - 
     - 
     - 
     - 0.999 (slow vdd=1.45 vddd=1.45)
     - transistors
   * - Comparator input offset, 3 sigma on both sides of the mean (DR3)
     - at least -1.5, at most 1.5
     - mV
     - 
     - 
     - 
     - -1.284 to 1.125 (tt, 3sigma of 30 samples)
     - transistors
   * - Change of vhalf from the discharge release to the crossing, after the 4 us settle (DR9)
     - at most 1
     - mV
     - 0.1071
     - 0.1417
     - 0.2614
     - 
     - transistors
   * - Change of vhalf over a charge phase with both supplies at 1.45 V
     - at most 1
     - mV
     - 
     - 
     - 
     - 0.0666 (slow vdd=1.45 vddd=1.45)
     - transistors
   * - Op-amp output common mode within 50 mV of vdda/2 after pd falls (L1)
     - at most 3
     - us
     - 0.1696
     - 0.3376
     - 0.1037
     - 
     - transistors
   * - Model's final code against the transistors' code (R4)
     - at most 1
     - 
     - 0
     - 0
     - 0
     - 
     - model against transistors
