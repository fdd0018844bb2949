.. Written by tools/datasheet_plots.py from the CI run of commit 7eeac58. Do not edit.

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
     - -0.2127
     - 
     - 
     - 
     - transistors
   * - Main function at every corner: tuned cutoff error, whole macro
     - at least -3, at most 3
     - %
     - -0.2127
     - -0.3574
     - -0.4665
     - 
     - transistors
   * - Cutoff within 3% of 1 MHz after tuning, every corner with mismatch
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.3277 (fast sample 1); -0.5065 (fast sample 2); -0.4984 (fast sample 3); -0.3108 (fast sample 4); -0.4643 (fast sample 5); -0.15 (slow sample 1); -0.437 (slow sample 2); 0.1703 (slow sample 3); 0.5825 (slow sample 4); 0.3851 (slow sample 5); -0.0271 (tt sample 1); -0.1448 (tt sample 2); -0.2981 (tt sample 3); -0.0152 (tt sample 4); -0.3539 (tt sample 5)
     - transistors
   * - Stretch: cutoff within 1.5% after tuning
     - at least -1.5, at most 1.5
     - %
     - 
     - 
     - 
     - -0.3277 (fast sample 1); -0.5065 (fast sample 2); -0.4984 (fast sample 3); -0.3108 (fast sample 4); -0.4643 (fast sample 5); -0.15 (slow sample 1); -0.437 (slow sample 2); 0.1703 (slow sample 3); 0.5825 (slow sample 4); 0.3851 (slow sample 5); -0.0271 (tt sample 1); -0.1448 (tt sample 2); -0.2981 (tt sample 3); -0.0152 (tt sample 4); -0.3539 (tt sample 5)
     - transistors
   * - Wake-up to ready from an 8 MHz reference
     - at most 20
     - us
     - 11.38
     - 12.5
     - 10.63
     - 
     - transistors
   * - THD at 100 kHz, 1.2 Vpp differential output
     - at most -60
     - dBc
     - -88.99
     - -83.15
     - -92.84
     - 
     - transistors
   * - Stretch: THD at 100 kHz, 1.2 Vpp differential output
     - at most -70
     - dBc
     - -88.99
     - -83.15
     - -92.84
     - 
     - transistors
   * - Output noise integrated to 1 MHz, from .noise
     - at most 150
     - uV
     - 41.3
     - 
     - 
     - 
     - transistors
   * - Phase margin of the filter loop
     - at least 55
     - deg
     - 59.89
     - 63.29
     - 56.85
     - 
     - transistors
   * - Phase margin of the common-mode feedback loop
     - at least 50
     - deg
     - 58.88
     - 59.2
     - 58.24
     - 
     - transistors
   * - Active power, both supplies
     - at most 3
     - mW
     - 2.746
     - 
     - 
     - 
     - transistors
   * - Power-down current of the analog blocks
     - at most 2
     - uA
     - 
     - 
     - 0.7498
     - 
     - transistors
   * - Bias start-up from a dead state, within the wake-up time
     - at most 20
     - us
     - 2.655
     - 3.854
     - 1.94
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
     - -0.2896
     - -0.3058
     - -0.1188
     - 
     - model against transistors
   * - Self-checking bench of the tuning logic, failures
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - RTL in Icarus, on the model
   * - Reset test in Icarus, unknown outputs
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - RTL in Icarus, on the model
   * - Routed logic, router violations
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - routed logic, stock flow
   * - Worst setup slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 97.27
     - 
     - 
     - 
     - routed logic, stock flow
   * - Worst hold slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 0.1175
     - 
     - 
     - 
     - routed logic, stock flow
   * - Logic leakage at the fast corner, from Liberty
     - none
     - nW
     - 1918
     - 
     - 
     - 
     - routed logic, stock flow
   * - Replica crossing time times lpf cutoff over all 64 codes, peak to peak, -3 dB from DC (DR4)
     - at most 0.6
     - %
     - 1.514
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
     - 0.4246 (tt use=1)
     - transistors
   * - Tuned cutoff after both supplies ramp over 20 us with pd held low (DR1)
     - at least -3, at most 3
     - %
     - -0.2127
     - -0.3584
     - -0.4665
     - 
     - transistors
   * - Tuned cutoff with vddd rising last, and after a dip on vddd alone (R2)
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.2127 (tt order=1); -0.2128 (tt order=2)
     - transistors
   * - Tuned cutoff after both supplies stall at 1.56 V through the tuning and then rise to 1.62 V
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.3573 (slow order=3)
     - transistors
   * - Tuned cutoff after both supplies ramp over 20 us, vdda at 1.98 V and vddd at 1.62 V (M6)
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.4668 (fast vddd=1.62)
     - transistors
   * - Falls of ready after a 100 mV, 50 ns dip on vddd once tuned (M6)
     - at most 0
     - 
     - 
     - 
     - 
     - 0 (fast order=4 vddd=1.62)
     - transistors
   * - Code after a 100 mV, 50 ns dip on vddd minus the code before (M6)
     - at least 0, at most 0
     - 
     - 
     - 
     - 
     - 0 (fast order=4 vddd=1.62)
     - transistors
   * - Tuned cutoff after pd is raised for 1 us in the third SAR period, wake-up counted from its fall
     - at least -3, at most 3
     - %
     - 
     - 
     - 
     - -0.2128 (tt pulse=1)
     - transistors
   * - Rises of ready over the run with pd raised for 1 us in the third SAR period: one complete tuning
     - at least 1, at most 1
     - 
     - 
     - 
     - 
     - 1 (tt pulse=1)
     - transistors
   * - Comparator delay on the replica ramp, on the bias block's current, shift from its typical value (DR3)
     - at least -1.5, at most 1.5
     - ns
     - 0.01
     - 0.638
     - -0.296
     - 
     - transistors
   * - Comparator delay shift with both supplies at 1.45 V
     - at least -1.5, at most 1.5
     - ns
     - 
     - 
     - 
     - 1.013 (slow vdd=1.45 vddd=1.45)
     - transistors
   * - Comparator input offset, 3 sigma on both sides of the mean (DR3)
     - at least -1.5, at most 1.5
     - mV
     - 
     - 
     - 
     - -0.9657 to 1.153 (tt, 3sigma of 30 samples)
     - transistors
   * - Change of vhalf from the release to the crossing in the first deciding period, after the 4 us settle (DR9)
     - at most 1
     - mV
     - 0.2415
     - 0.3074
     - 0.0493
     - 
     - transistors
   * - Change of vhalf over a charge phase with both supplies at 1.45 V
     - at most 1
     - mV
     - 
     - 
     - 
     - 0.3813 (slow vdd=1.45 vddd=1.45)
     - transistors
   * - Power while tuning, both supplies, no limit at slow and fast
     - none
     - mW
     - 2.746
     - 1.877
     - 4.104
     - 
     - transistors
   * - Power after ready, both supplies, no limit at slow and fast
     - none
     - mW
     - 1.529
     - 0.9379
     - 2.48
     - 
     - transistors
   * - Rising threshold of the vdda monitor, mean plus 3 sigma, vddd at either end (M6)
     - at most 1.59
     - V
     - 
     - 
     - 
     - 1.506 to 1.566 (tt v_other=1.62, 3sigma of 30 samples); 1.506 to 1.566 (tt v_other=1.98, 3sigma of 30 samples)
     - transistors
   * - Rising threshold of the vddd monitor, mean plus 3 sigma, vdda at either end (M6)
     - at most 1.59
     - V
     - 
     - 
     - 
     - 1.517 to 1.561 (tt v_other=1.62, 3sigma of 30 samples); 1.522 to 1.566 (tt v_other=1.98, 3sigma of 30 samples)
     - transistors
   * - Falling threshold of the vdda monitor, mean minus 3 sigma, vddd at either end (M6)
     - at least 1.45
     - V
     - 
     - 
     - 
     - 1.476 to 1.543 (fast v_other=1.62, 3sigma of 30 samples); 1.476 to 1.543 (fast v_other=1.98, 3sigma of 30 samples)
     - transistors
   * - Falling threshold of the vddd monitor, mean minus 3 sigma, vdda at either end (M6)
     - at least 1.45
     - V
     - 
     - 
     - 
     - 1.495 to 1.541 (fast v_other=1.62, 3sigma of 30 samples); 1.5 to 1.548 (fast v_other=1.98, 3sigma of 30 samples)
     - transistors
   * - Rising threshold of the vdda monitor, nominal sample, vddd at either end (M6)
     - at most 1.59
     - V
     - 
     - 
     - 
     - 1.533 (fast v_other=1.62); 1.533 (fast v_other=1.98); 1.534 (slow v_other=1.62); 1.534 (slow v_other=1.98)
     - transistors
   * - Rising threshold of the vddd monitor, nominal sample, vdda at either end (M6)
     - at most 1.59
     - V
     - 
     - 
     - 
     - 1.535 (fast v_other=1.62); 1.541 (fast v_other=1.98); 1.534 (slow v_other=1.62); 1.539 (slow v_other=1.98)
     - transistors
   * - Falling threshold of the vdda monitor, nominal sample, vddd at either end (M6)
     - at least 1.45
     - V
     - 
     - 
     - 
     - 1.513 (slow v_other=1.62); 1.513 (slow v_other=1.98); 1.519 (tt v_other=1.62); 1.519 (tt v_other=1.98)
     - transistors
   * - Falling threshold of the vddd monitor, nominal sample, vdda at either end (M6)
     - at least 1.45
     - V
     - 
     - 
     - 
     - 1.518 (slow v_other=1.62); 1.523 (slow v_other=1.98); 1.523 (tt v_other=1.62); 1.529 (tt v_other=1.98)
     - transistors
   * - Falls of bias_ok after a 100 mV, 50 ns dip on vddd at 1.62 V and on vdda (M6)
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 
     - transistors
   * - Op-amp output common mode within 50 mV of vdda/2 after pd falls (L1)
     - at most 3
     - us
     - 0.1767
     - 0.4815
     - 0.1002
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
