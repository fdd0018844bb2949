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
common code of all seven banks in seven periods of 625 ns.

::

                 +--------------------- rbank_core (drawn) -----------------------+
    inp/inn ---> | R1p R2p R3p R1n R2n R3n  (6 filter banks)      Rrep (replica)   |
                 +------|---------|-------------------------------------|---------+
                        | X, vg   |                                     | vrep
                 +------v---------v--------- cap_core (drawn) ----------v---------+
                 | C2p C2n (vg to out), Cx (X+ to X-)     Crep (vrep to vssa)     |
                 +------^---------^-------------------------------------|---------+
                        | vg, out |                                     | vrep
                 +------+---------+-----+                    +----------v-----------+
                 | lpf: opamp_fd + CMFB |--> outp/outn       | replica: Mdis,       |
                 | (drawn)              |                    | vdd/2 divider        |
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
     - Differential input, common mode vdda/2, driven from a low-impedance source. The
       cutoff figures of section 4 are the response from the pins. A source resistance adds
       to the 4.7 kohm input resistor, which raises the cutoff and lowers the gain.
   * - outp, outn
     - out
     - Differential output, common mode vdda/2, 1.2 Vpp differential full scale, load
       200 ohm in series with 2 pF to ground per side (an ADC's sampling network)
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

When pd falls, the bias block starts and raises bias_ok once its current and its bandgap
reference are established and both supplies are above the rising threshold of the supply
monitors (about 1.54 V at tt, at most 1.59 V at mean plus 3 sigma). bias_ok waits about
1.2 us before it rises and about 0.8 us before it falls, so a dip of 100 mV for 50 ns on
either supply leaves it high. Once high, it holds down to the falling threshold (about
1.52 V at tt, at least 1.45 V at mean less 3 sigma). tune_ctrl is held in reset while pd is high or
bias_ok is low, so the last tuning of a supply ramp with pd held low is made above the
rising threshold. The op-amp's outputs reach their common mode within 0.48 us of pd
falling at every corner (section 4).

Far below the supply range the bandgap reference is out of regulation and the monitors read
the supply as good, so bias_ok can rise there. On a slow supply ramp tune_ctrl can then be
released before the supplies reach the rising threshold, and at 105 C with both supplies held
far below the range bias_ok and ready rise. After a supply has fallen below the falling
threshold, pd should be pulsed once both supplies are back in range.

3.2 Tuning sequence
-------------------

After its reset is released, tune_ctrl enables the comparator and the vhalf divider and waits
32 reference periods (4 us) for them to settle. The search then runs seven SAR periods of
five reference periods each. In each period the replica is discharged for one reference
period and charges for four, and the comparator's output is sampled 500 ns after the release.
An output of 1 means that the replica crossed early, so its RC product is too small and the
bit under test is cleared. The decision is written into the code at the sample edge, and the
next bit under test is set at the same edge, so the banks settle on the new code while the
replica is discharged. The first period only exercises the replica and comparator, and the
other six decide the six bits. The replica charges to vdda during the settle wait, so its
first discharge starts four reference periods before the search and the comparator's gate
charge, which that discharge draws from vhalf, has gone by the first release. The search ends on the largest code whose RC product is at or
above the threshold. ready is set at the last sample, and the comparator, the divider and the
replica are then switched off. Wake-up to ready takes about 11 us at tt (section 4).

The 148 pF replica discharges through its switch in a few nanoseconds, so one reference
period of discharge is ample. A longer discharge only lets the replica bank draw vdda/R
through the closed switch.

3.3 Retune
----------

The cutoff drifts after tuning as the die warms (section 6). Each synchronised rising edge of
retune starts exactly one tuning without a power-down. ready falls at the edge, the code is
held through the 4 us settle wait, and the filter's banks then follow the search for 4.4 us,
so the output is valid again when ready rises with the new code. A retune level held high
past ready gives one tuning only.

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
"transistors" means ngspice runs of the macro on the drawn and extracted rbank_core,
cap_core and opamp_fd with the other blocks as schematics, "transistors, core alone" the bank bench on the extracted core,
"model against transistors" the real-number model, fitted to block runs at the corner,
against the macro's tuning on transistors in the same run, "RTL in Icarus, on the model" the
logic bench, and "routed logic, stock flow" the flow bench of tune_ctrl. Every figure comes from the CI run
of commit 7eeac58 (``.ci/run`` on a clean clone with an empty HOME).

The benches load each output with 200 ohm in series with 2 pF to ground (section 2). The
filter loop's phase margin holds with this load connected. With the outputs unloaded, or with
a capacitance straight on the pins, it falls below 55 deg at tt and fast.

.. include:: datasheet_figures.rst

The tuned cutoff error at each corner, nominal and with five mismatch samples, is shown
below (CI run of commit 7eeac58).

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
the two supplies apart (orchid_tune crossings, run by ``make crossings`` on the clean clone
of commit dd87065 after its CI run). Every block worked at every case, and every row held
except those below. The two passive extremes need RC products of 1.34 and 0.73, beyond the
range of a 6-bit code with 1.2 % steps (1.756), so the code saturates and the cutoff misses
by -6.64 % (res and cap high, ff, 1.98 V, 105 C) and +5.72 % (res and cap low, ss, 1.62 V,
-40 C). At the high extreme the comparator's delay shift read 1.56 ns against 1.5 ns, on the
compare bench's fixed code 7, whose ramp there crosses at 835 ns instead of near 490 ns. At
the low extreme vhalf moved by 2.18 mV against 1.0 mV, on the fixed code 53, whose ramp
crosses at 292 ns, so the replica stands far above vhalf when the one-period discharge
starts and the comparator's gate charge has not left vhalf by the release. In the search
at either extreme every ramp crosses far from the sample edge, so neither figure moves a
decision there, and the cutoff is set by the end of the code's range. Active power reads
3.16 mW and 3.20 mW at the cases with vdda at 1.98 V, against a limit of 3 mW that the
specification gives at typical only.

These cases were run before the op-amp was drawn. The loop bench alone was run again at
the seven cases on the drawn and extracted op-amp (``signoff sim crossings/crossings.toml
loop``, commit 2863a97). Both phase margins held at every case, the least being 56.48 deg for
the filter loop (at least 55 deg) and 52.63 deg for the CMFB loop (at least 50 deg), both at
passives_low. The other benches were not run again at the crossings.

6. Drift and retune interval
============================

The cutoff falls as the die warms after tuning, because the bank's and the fixed resistors'
conductance falls with temperature while the kit's MIM model carries no temperature
coefficient. The real-number model was tuned at -40 C and at 27 C and then warmed to 105 C
without a retune, with each block's parameters and temperature coefficients taken from block
runs at both temperatures (``make drift``, tt and 1.8 V, on commit eadcdcb). The table below
gives the result.

.. list-table::
   :header-rows: 1

   * - Tuned at
     - Code
     - Tuned cutoff (MHz)
     - At 105 C (MHz)
     - Drift (%)
     - Drift (%/K)
     - Bank conductance (ppm/K)
   * - -40 C
     - 25
     - 0.9887
     - 0.9206
     - -6.88
     - -0.0475
     - -479
   * - 27 C
     - 29
     - 0.9957
     - 0.9530
     - -4.29
     - -0.0550
     - -554

Cooling after tuning raises the cutoff at about the same rate. With the largest tuned error
of section 4 below 0.5 % and a drift of up to 0.055 %/K, a change of 40 K leaves the cutoff
within 2.7 % of 1 MHz. A system that reads the die temperature should therefore pulse
retune whenever the temperature has moved by 40 K since the last tuning. A retune takes
about 11 us (section 3.3).

7. Tuning range
===============

The model was tuned over RC products from 0.70 to 1.40 of the typical one in steps of 0.01,
with the replica's and the filter's RC products scaled together and every other parameter
taken from block runs at tt (``make sweep`` on commit db5fccd, table in
``doc/model_sweep.rst``). The figure below shows the tuned cutoff error on the left and the
cutoff at every code for three RC products on the right.

.. image:: model_sweep.png

The code stays inside its range (1 to 62) for RC products from 0.77 to 1.28, where the worst
tuned error is -1.60 % (0.77, code 1). The cutoff stays within 3 % from 0.73 to 1.32, which
holds the specification's range of ±25 %. Beyond it the code saturates at 0 or 63 and the
error grows by about 0.75 % for each 0.01 of RC product, reaching +6.96 % at 0.70 and
-8.18 % at 1.40.

8. Layout
=========

Three blocks of the analog core are drawn, each by one gdstk script under layout/ (``make
layout``), extracted with Magic (capacitance only) and signed off on its own configuration,
whose locked row judges the block alone. Every bench of the macro simulates the three
extractions. The replica's switch and divider, the comparator and the bias block are not
drawn yet, so the area of the macro is not known. The table below gives each drawn block's
area (the bounding box of its cell) and what its row reads, from the CI run of commit
7eeac58.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Row
     - Figure, worst corner
   * - rbank_core
     - 333.4 um by 196.0 um
     - 65,347 um2
     - largest step of the extracted bank in RC product, every code, at most 1.2 %
     - 1.1348 % (fast)
   * - cap_core
     - 505.3 um by 345.9 um
     - 174,803 um2
     - Crep / sqrt(C2 x C1) of the extracted array against 148 / sqrt(16 x 72), within 0.3 %
     - -0.0850 % (fast)
   * - opamp_fd
     - 90.5 um by 141.1 um
     - 12,771 um2
     - phase margin of the filter loop with the op-amp drawn and extracted and the other
       blocks as schematics, at least 55 deg
     - 61.69 deg (fast)

8.1 Resistor-bank core
----------------------


rbank_core is drawn by one gdstk script (layout/rbank_core.py, ``make layout``) and
extracted with Magic. It holds the six filter banks and the replica bank in five rows of
res_high_po units (0.35 um by 16.28 um). The rows are mirror-symmetric rather than
interleaved. In the left half of a row each section placed there has one run of every bank,
in the order x1p x1n x2p xrep x2n x3p x3n from the row end, with up to 16 units in a run,
and the right half holds the same runs mirrored. Each section's centroid therefore lies on
the common axis and every bank has the same units in each row, so a linear gradient in x
and in y cancels between each filter bank and the replica bank. Section 5 is the exception.
It holds one unit per bank, and its seven units sit side by side in the middle of the top
row, the replica's on the axis and the others up to three unit pitches (2.1 um) off it. Each
row ends in two dummy units and a substrate tie.

The core measures 333.4 um by 196.0 um, or 65,347 um2. This is the bounding box of the
rbank_core cell in build/gds/rbank_core.gds as gdstk reads it, which the script also draws
on the boundary layer. The core passes KLayout's and Magic's DRC, LVS with netgen, and the
bank bench on its extraction at every corner (``signoff run signoff/rbank_core.toml``).

.. image:: rbank_core_layout.png

8.2 Capacitor array
-------------------

cap_core (layout/cap_core.py) holds the filter's C2p (16 units), C2n (16) and Cx (36) and
the replica's Crep (148) in one array of 1 pF MIM units, 18 columns by 12 rows at a pitch of
24.21 um, inside a ring of 64 dummy units whose plates are both on vssa and a substrate tie
ring. The filter's 68 units fill the middle 8 columns by 10 rows, in runs of up to four units
of one capacitor, astride a spine of eight met3 tracks (vgp outp vss xp xn vss outn vgn) on
the vertical axis. The replica's units fill the rest. The left half's lower five rows repeat in
its upper five with p and n exchanged, and the right half mirrors the left with p and n
exchanged, so C2p mirrors C2n, the two orientations of Cx mirror each other, and the
centroid of every capacitor lies on the array's centre. A linear gradient in x or in y then
cancels between Crep and each of C2p, C2n and Cx. Each bottom plate (met3) is on its
capacitor's low-impedance node: C2's on outp and outn, Crep's on vssa, and Cx's on xp for
18 units and on xn for the other 18, so that both X nodes carry the same plate capacitance to
the substrate. On the spine each pair of neighbours is either a capacitor's own two nets or a
net beside a vss shield, because a coupling between other filter nodes is fixed capacitance
that the in-use tracking sees at every code (design failures, sections 16.6 and 16.7). Every
unit, dummies too,
carries the same met4 cross on its top plate, because Magic counts met4 over a bottom plate
as capacitance between the plates (about 8 fF a unit), and an identical cross scales the
four capacitors alike.

Magic adds 2,875 fF of wiring and plate capacitance to the 216 units, among it 1,441 fF from
vrep to vssa, 146.8 fF on each C2, 311.9 fF between xp and xn and 196 fF from each X node to
vssa (CI run of commit 921101c). With the met4 crosses, Crep, C2 and C1 each read about 1 %
above their unit counts at tt, so the ratio moves by less than 0.1 %. The caps bench
drives the extracted array at 1 MHz with the other ports held as the filter and the replica
hold them, and the table below gives what it read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crep
     - C2p, C2n
     - C1 (p, n)
     - Ratio error
   * - tt
     - 149.434 pF
     - 16.1458 pF
     - 72.848 pF
     - -0.0751 %
   * - slow (cap high)
     - 167.858 pF
     - 18.1376 pF
     - 81.811 pF
     - -0.0669 %
   * - fast (cap low)
     - 132.038 pF
     - 14.2652 pF
     - 64.3851 pF
     - -0.0850 %

The array passes KLayout's and Magic's DRC, LVS with netgen (216 devices and 8 ports), its
LEF check and the caps bench at every corner (``signoff run signoff/cap_core.toml``).

.. image:: cap_core_layout.png

8.3 Op-amp
----------

opamp_fd (layout/opamp_fd.py) is drawn in seven rows of transistors and one row of
resistors over met2 channels, with the four MIMs above the top channel. Each transistor row
stands in its own tap ring, a p-tap ring round the nfets and an n-tap ring inside the n-well
round the pfets. From the bottom the rows hold the second-stage sinks, the CMFB's error pair
with its tail, the power-down and start-up nfets, the power-down and start-up pfets, the
input pair with its tail and the bias diode, the first-stage loads with the CMFB's diodes,
the second-stage sources and the resistors. The matching in each row is listed below.

- The input pair is six ABBA groups of two fingers around a shared drain, so its two
  halves share one centroid, with a dummy finger at each end. The start-up pull-downs of
  n1p and n1m stand at the two ends of the row.
- The CMFB's error pair is four SRRS groups, and its diodes sit in the middle of the
  first-stage loads (ABSRBA), so the 1:2 mirror shares one centre. The power-down pull-ups
  of n1p and n1m stand at the two ends of that row.
- The second-stage sources are eight ABBA groups. The sinks are seven ABBA groups and one
  AB group (15 units a side), so their centroids lie 0.13 finger apart.
- The nulling resistors stand at the two ends of the resistor row, and the sense resistors
  (seven segments of 18 um) and the reference divider (ten segments a side) are mirrored
  about the middle between them. The Miller capacitors (0.6 pF) and the sense capacitors
  (0.2 pF) above are mirrored in the same way, each Miller capacitor over its own half.

Every dummy finger has its four terminals on vss (nfets) or vdd (pfets). The first-stage
nodes n1p and n1m reach only the three channels next to their rows, joined by short met3
links at the nulling resistors, with a quiet net and an empty track between them in every
channel, because their wiring capacitance forms a pole with the nulling resistor near the
filter loop's unity-gain frequency (design failures, section 18.4). The other nets of more
than one channel and the ports run up met3 trunks at the left side, where every port is
labelled, and vdd and vss are 2 um rails. The CMFB senses the outputs through pins of its
own (vsp and vsm), which the lpf joins to vop and vom, so that the loop bench breaks both
loops at the outputs of the extraction. Magic extracts 893.7 fF of wiring (CI run of
commit 7eeac58).

The op-amp passes KLayout's and Magic's DRC, LVS with netgen (53 devices as netgen counts
them, and 10 ports), its LEF check and its row at every corner (``signoff run
signoff/opamp_fd.toml``). The row's bench
is the macro's loop bench with the bias block, the capacitor array and the banks as
schematics. The table below compares the op-amp's figures on its schematic and on its
extraction, both in the macro's benches beside the extracted rbank_core and cap_core. The
schematic's figures come from the CI run of commit 9cde90a and the extraction's from the CI
run of commit 7eeac58. The DC gain and the unity-gain frequency are read at code 32, the
phase margins are the worst of codes 0, 32 and 63, the THD is the worse of codes 0 and 63,
the power is the op-amp's own supply current in the loop bench times the corner's supply,
and the noise is run at tt only, where the specification gives it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - DC gain (dB)
     - 59.46
     - 59.46
     - 60.21
     - 60.21
     - 57.55
     - 57.55
   * - Unity-gain frequency in the filter (MHz)
     - 172.1
     - 160.3
     - 129.1
     - 121.3
     - 223.3
     - 206.2
   * - Phase margin, filter loop (deg)
     - 63.26
     - 59.89
     - 66.51
     - 63.29
     - 60.22
     - 56.85
   * - Phase margin, CMFB loop (deg)
     - 61.15
     - 58.88
     - 60.98
     - 59.20
     - 60.92
     - 58.24
   * - THD at 100 kHz, 1.2 Vpp (dBc)
     - -88.94
     - -88.99
     - -83.10
     - -83.15
     - -92.80
     - -92.84
   * - Output noise to 1 MHz (uV)
     - 41.29
     - 41.30
     - not run
     - not run
     - not run
     - not run
   * - Power (mW)
     - 1.451
     - 1.451
     - 0.889
     - 0.889
     - 2.355
     - 2.355

.. image:: opamp_fd_layout.png

8.4 LEF views
-------------

``make lef`` writes a LEF abstract of each drawn block from its GDS with Magic's ``lef
write -hide`` (tools/lef_write.tcl). Each labelled port becomes a pin on its drawn pin shape,
in the schematic's port order, and every other shape lies under an obstruction. The code
lines of rbank_core and the op-amp's pd are inputs, vdd the power of rbank_core and
opamp_fd, vss the ground of each block, and every other port is an analog inout. The lef check of each block's configuration judges the
abstract against the layout.

9. Open items
=============

The items below stand open in the pending list of the sign-off configuration. Each was
either run three times or more without meeting its limit, shown by analysis to lie beyond
the 6-bit code (the crossings), or is a block or mode not built yet.

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Limit
     - Reason
   * - Tracking of replica and filter over all 64 codes at the corner's own capacitors
       (``track_spread``)
     - 1.51 % peak to peak at tt
     - 0.6 %
     - The cutoff runs from 0.75 to 1.3 MHz over the codes, where fixed time and
       capacitance terms do not cancel. The in-use figure, with the capacitors scaled to
       1 MHz at each code, is met (section 4), and what lowers the nominal figure raises
       the in-use one.
   * - Folded-cascode comparator (design review, cases L2 and M1)
     - delay shift +1.53 ns at slow and 1.45 V, offset -1.51 to +1.58 mV (3 sigma)
     - 1.5 ns and ±1.5 mV
     - Eight folded-cascode input stages on the bias block's current each missed a
       comparator row (design failures, sections 9.4 and 12). The macro keeps three
       resistor-loaded stages, which meet every comparator row.
   * - Background retune and range flag (design review, cases M4 and M10)
     - not built
     - none in the specification
     - A retune moves the filter's banks through the search, and a stuck comparator
       ends the search at a range end without a flag.
   * - Crossing passives_high (ff, 1.98 V, 105 C, res and cap high)
     - cutoff -6.64 % at code 63, delay shift 1.56 ns, 3.16 mW
     - ±3 %, 3 mW at typical
     - The RC product of 1.34 lies beyond the code's range (design review, case L10).
   * - Crossing passives_low (ss, 1.62 V, -40 C, res and cap low)
     - cutoff +5.72 % at code 0, vhalf kick 2.18 mV
     - ±3 %
     - The RC product of 0.73 lies beyond the code's range.
   * - Crossing analog_high (tt, vdda 1.98 V, vddd 1.62 V)
     - 3.20 mW
     - 3 mW at typical
     - Active power grows with vdda. The specification gives the power limit at typical
       only, and the crossing's other rows hold.
