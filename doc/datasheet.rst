=====================
orchid_tune datasheet
=====================

1. Description
==============

orchid_tune is a fully differential second-order lowpass filter for the front end of a
telemetry ADC, built as a hard macro on SKY130. It is an active-RC multiple-feedback biquad
with a 1 MHz Butterworth cutoff, held within 3 % by a switched-resistor tuning loop that runs
at every wake-up. The supply range is 1.62 V to 1.98 V and the temperature range -40 C to
105 C.

Each filter resistor (4.7 kohm at the design centre) is a fixed res_high_po resistor in
parallel with a 6-bit binary bank, and the capacitors are 1 pF MIM units (C2 16 pF per side,
Cx 36 pF between the two halves). A seventh bank of the same design charges a replica
capacitor of 148 units from the analog supply after a discharge switch releases it. A
comparator with its threshold at half supply flags whether the replica crossed it before
four reference periods ended, and the successive-approximation register tune_ctrl sets the
common code of all seven banks in seven periods of 1 us.

::

                 +--------------------- rbank_core (drawn) -----------------------+
    inp/inn ---> | R1p R2p R3p R1n R2n R3n  (6 filter banks)      Rrep (replica)   |
                 +------|---------|-------------------------------------|---------+
                        |         |                                     |
                 +------v---------v-----+                    +----------v-----------+
                 | lpf: opamp_fd + CMFB |--> outp/outn       | replica: Crep, Mdis, |
                 | C2 x2, Cx            |                    | vdd/2 divider        |
                 +----------^-----------+                    +----------|-----------+
                            | iop                                       | vrep, vhalf
                 +----------+-----------+                    +----------v-----------+
    pd -------+->| bias (constant gm,   |--> icmp ---------->| comparator           |
              |  | start-up, bias_ok)   |                    |                      |
              |  +----------|-----------+                    +----------|-----------+
              |             | bias_ok                                   | comp
              |  +----------v-------------------------------------------v-----------+
    clk_ref --+->| tune_ctrl: sync, settle, 7-period SAR, discharge, retune, ready  |--> ready
    retune ----->+-------------------------------------------------------|-----------+
                                         code[5:0] and complements ----> all 7 banks

2. Ports
========

The macro has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - Analog supply, 1.62 V to 1.98 V
   * - vddd, vssd
     - supply
     - Logic supply, same range, kept apart from the analog supply
   * - inp, inn
     - in
     - Differential input, common mode vdda/2
   * - outp, outn
     - out
     - Differential output, common mode vdda/2, 1.2 Vpp differential full scale, load
       200 ohm and 2 pF per side
   * - clk_ref
     - in
     - 8 MHz reference clock
   * - pd
     - in
     - Power-down, active high, asynchronous
   * - retune
     - in
     - Each rising edge starts one tuning without a power-down
   * - ready
     - out
     - High once tuning has finished, low in power-down
   * - code[5:0]
     - out
     - Tuning code

3. Operation
============

3.1 Wake-up
-----------

When pd falls, the bias block starts and raises bias_ok once its current is established and
both supplies are above about 1.48 V. tune_ctrl is held in reset while pd is high or
bias_ok is low, so a supply that ramps with pd held low still gives one tuning, and no
decision is taken on a dead comparator. The op-amp's outputs reach their common mode within
0.34 us of pd falling at every corner.

3.2 Tuning sequence
-------------------

After its reset is released, tune_ctrl enables the comparator and the vhalf divider and waits
32 reference periods (4 us) for them to settle. The search then runs seven SAR periods of
eight reference periods each. In each period the replica is discharged for four periods and
charges for four, and the comparator's output is sampled 500 ns after the release. An output
of 1 means that the replica crossed early, so its RC product is too small and the bit under
test is cleared. The search ends on the largest code whose RC product is at or above the
threshold. ready rises one period after the last decision, and the comparator, the divider
and the replica are then switched off. Wake-up to ready takes about 12 us.

3.3 Retune
----------

The cutoff drifts after tuning as the die warms (section 6). Each synchronised rising edge of
retune starts exactly one tuning without a power-down. ready falls at the edge and rises
again when the new code is set. A retune level held high past ready gives one tuning only.

3.4 Power-down
--------------

pd forces the enable, discharge and ready lines low at once, with or without a clock. Every
divider is opened and no bias node floats. The analog blocks then draw less than 1 uA at the
fast corner (table of section 4).

4. Electrical characteristics
=============================

The table below gives every row of the specification and the project's own rows, each with
its limit and its figure at tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast
(ff, 1.98 V, 105 C, low R and C). Rows taken at other conditions (a supply order, a stalled
supply, 1.45 V, mismatch samples) show their figures under Other conditions. The source
"transistors" means ngspice runs of the macro on the drawn and extracted rbank_core with the
other blocks as schematics, "transistors, core alone" the bank bench on the extracted core,
and "model" the real-number model. @RUN_TABLE@

.. include:: datasheet_figures.rst

The tuned cutoff error at each corner, nominal and with five mismatch samples, is shown
below (@RUN_PLOTS@).

.. image:: cutoff_error.png

The filter's magnitude response at codes 0, 32 and 63 at tt is shown below, from the track
bench of the same run. The code moves the cutoff from about 0.75 MHz to 1.3 MHz at the
corner's own capacitors.

.. image:: response.png

The wake-up sequence at tt is shown below, from the tune bench of the same run: pd falls at
2 us, the replica ramps seven times after the settle wait, the code converges, and ready
rises.

.. image:: wakeup.png

5. Crossings
============

The corners of section 4 were crossed once outside CI at slow and hot, fast and hot at low
supply, fast and cold at high supply, both passive extremes against the transistors, and
the two supplies apart (orchid_tune crossings, run by ``make crossings`` on commit
5794009). Every block worked at every case. The cutoff stayed within 0.71 % wherever the
RC product lies inside the code's range. The two passive extremes need RC products of 1.34
and 0.73, beyond the range of a 6-bit code with 1.2 % steps (1.756), so the code saturates
and the cutoff misses by -6.64 % (res and cap high, ff, 1.98 V, 105 C) and +5.72 % (res and
cap low, ss, 1.62 V, -40 C). Active power reads 3.19 mW and 3.24 mW at the cases with vdda
at 1.98 V, against a limit of 3 mW that the specification gives at typical only.

6. Drift and retune interval
============================

@DRIFT@

7. Tuning range
===============

@SWEEP@

8. Layout
=========

rbank_core is drawn by one gdstk script (tools/layout_rbank.py, ``make layout``) and
extracted with Magic. It holds the six filter banks and the replica bank in five rows of
res_high_po units (0.35 um by 16.28 um), interleaved in a common-centroid order so that a
linear gradient in x and in y cancels between each filter bank and the replica bank, with
dummy units and a substrate tie at each row end. The core measures 333 um by 196 um and
passes KLayout's and Magic's DRC, LVS with netgen, and the bank bench on its extraction at
every corner (``signoff run signoff/rbank_core.toml``). The other blocks are not drawn.

.. image:: rbank_core_layout.png

9. Open items
=============

The items below stand open in the pending list of the sign-off configuration.

@OPEN@
