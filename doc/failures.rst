==========================
orchid_tune design failures
==========================

Each design failure met while building the macro is noted here, in the order met, with its
cause and its fix.

1. Bench measures
=================

1.1 Comparison read as a redirect
---------------------------------

The wake-up measure's first run stopped with "ambiguous output redirect" and printed no code.
ngspice takes ``>`` in a control-section expression as output redirection. The comparisons
were rewritten with the operator ``gt``.

2. Op-amp and filter
====================

The figures of this section come from the loop bench at tt
(``signoff sim signoff/orchid_tune.toml loop --corner tt``), run on each version of the
op-amp before its fix.

2.1 Outputs locked at vss
-------------------------

The op-amp's first cut came up with both outputs at vss. In the MFB network the op-amp's input
common mode is the mean of the input and output common modes, so with the outputs low the
NMOS input pair sat below threshold while a fixed first-stage load current held the outputs
down. All of the first-stage load current now comes from the CMFB mirror, which has no such
state.

2.2 Common-mode phase margin of 36 deg
--------------------------------------

The CMFB mirror node carried 0.55 pF of gate capacitance (L 1 PMOS) and the CMFB loop was too
fast for it. Shorter mirror devices (L 0.5) and a narrower error pair (gm/ID 14) raised the
common-mode phase margin to 68 deg at tt.

2.3 CMFB loop could not be opened from outside
----------------------------------------------

A Tian probe at the op-amp's outputs outside opamp_fd left the CMFB loop closed, because the
common-mode sensing is inside the op-amp. opamp_fd was split into opamp_core and opamp_cmfb,
and the loop bench breaks both loops at the second-stage outputs.

2.4 GBW read low at the unity-gain crossing
-------------------------------------------

The GBW read at the open-loop unity-gain crossing came out at 91 MHz. Feedforward through C2
and the Miller capacitor dominates near unity gain, so the GBW is now taken as the gain at
10 MHz times 10 MHz.

3. Bias and logic
=================

The figures of this section come from the startup bench
(``signoff sim signoff/orchid_tune.toml startup --corner C``, with its 20 us ramp case and
its power-down current), run on each version of the bias block before its fix. The leakage
per micrometre of a single PMOS comes from a one-transistor ngspice run at ff and 105 C,
whose deck is not kept.

3.1 bias_ok pulsed at 1.19 V
----------------------------

On a 20 us supply ramp bias_ok pulsed high at 1.19 V. The core reached full current within
nanoseconds while the supply monitors still read a collapsed reference as good. bias_ok now
passes through a 0.5 us rising-edge filter (a current source into a MIM capacitor).

3.2 Supply thresholds spread from 1.44 to 1.66 V
------------------------------------------------

The I R part of the monitor reference (0.25 V) over-corrected its temperature coefficient, and
the vddd threshold at fast rose above 1.62 V. R was halved to 50 kohm, which holds the
reference at 0.78 to 0.80 V at every corner, and the monitor dividers were re-ratioed.

3.3 Bias power-down current of 0.51 uA, then 2.2 uA
---------------------------------------------------

Low-Vt PMOS leak about 1 nA/um at ff and 105 C. A regular-Vt header that opens in power-down
was added, with the low-Vt rail grounded. The header's first size, pfet_01v8 at L 0.15, leaked
about 8 nA/um there, so every regular PMOS of the bias block is at L 0.35 or longer, which
gives 0.014 uA.

3.4 Logic test counted unknowns on clean outputs
------------------------------------------------

Icarus 13 returns 1 from ``$isunknown`` applied to a concatenation, so clean outputs counted
as unknown. The test now uses a reduction XOR compared with ``1'bx``.

3.5 Logic test hung on a broken reset
-------------------------------------

A changed copy of tune_ctrl without the bias_ok reset left a ``wait`` in the test bench
waiting forever. A 1 ms watchdog now counts a failure and prints the summary.

4. Banks, replica and comparator
================================

The figures of this section come from the compare bench
(``signoff sim signoff/orchid_tune.toml compare --corner C --samples 0``, and
``--samples 30`` at tt for the offset), run on each version of the comparator before its
fix. The leakage per micrometre of an off low-Vt PMOS comes from a one-transistor ngspice
run at ff and 105 C, whose deck is not kept.

4.1 Size comments read as devices
---------------------------------

Comments written with ``*`` at the end of an instance line were read as part of the
instance, and "1 mV" became a subcircuit named mV. Size comments go on the line above the
device.

4.2 Replica bank leaked through low-Vt PMOS switches
----------------------------------------------------

An off pfet_01v8_lvt with zero Vsg leaks about 0.65 uA/um at ff and 105 C, about 30 uA into
vrep. The low-Vt NMOS now carries each switch and the PMOS is a small regular device.

4.3 Folding node collapsed and kicked vhalf by 45 mV
----------------------------------------------------

With the comparator's tail current above its folding current, one folding node collapsed and
the large input pair in triode dragged vhalf by 45 mV before the crossing. The folding
current is now 40 uA, above the 30 uA tail.

4.4 Comparator delay was recovery time
--------------------------------------

A high-gain first stage saturated before the crossing, so the 18 ns delay was recovery time
and moved by 2.7 ns at slow. A 60 kohm load between the folded outputs, with a clamp, gives
10.9 ns and a shift within 0.8 ns.

4.5 Gain stage trip point moved with the corner
-----------------------------------------------

The common-source stage's trip point depended on the corner, a systematic offset of up to
6.8 mV. Its load now copies a twin device biased at the first stage's output.

4.6 Offset of 1.2 mV sigma with low-Vt devices
----------------------------------------------

Low-Vt input and folding devices gave 1.2 mV sigma, since pfet_01v8_lvt has an Avt of
10.9 mV um. Regular devices of larger area give 0.55 mV sigma.

4.7 Starved tail at slow
------------------------

With the regular input pair the tail fell out of saturation at slow and cut the current to
77 uA, which slowed the decision. The tail and bias devices were made three times wider.

4.8 Delay read short at the default tolerance
---------------------------------------------

At the default reltol the compare bench read the delay up to 0.4 ns short. The bench runs at
reltol 1e-4.

5. Top level
============

5.1 SAR periods of three and four clocks
----------------------------------------

The first whole-macro run (tune bench at tt) tuned to code 43 at typical (+11 %), and its mismatch samples to
code 34. The replica's discharge and charge phases lasted 375 or 500 ns instead of 500 ns
each. The logic's input bridge had an unknown band between 45 and 55 % of the supply, so a
clock edge reached Icarus as 0 to X and then X to 1, both rising edges, and the counter
counted some edges twice. The bridge now has one threshold at half the supply, and the
macro tunes to code 30 (+0.44 %) in the tune bench at tt
(``signoff sim signoff/orchid_tune.toml tune --corner tt``).

5.2 Replica and filter disagree over the codes
----------------------------------------------

The track bench reads 1.19 % peak to peak for the replica's crossing time times the lpf's
cutoff over the 64 codes, against 0.6 % (signoff run, track bench at tt). The product rises
by about 0.7 % from code 0 to code 63 and drops by 0.5 % at codes 15/16 and 31/32. The long
low-order sections carry poly capacitance, which changes the filter's resistors at 1 MHz but
not the replica's slow ramp (the case of DR4). R2's switched-off sections hang on node X,
which moves the capacitance at X with the code.

A first attempt turned R2's banks round, so that their switches sit at node X and their off
sections hang on the virtual ground. The spread fell to 0.72 % and the step at 15/16 to
0.34 % (track bench at tt, on a scratch copy). The change was not taken, because it moves R2's
switches off the virtual ground, where the plan places them for linearity, and the plan must
be reviewed for it first. The row stays pending.

6. Op-amp start-up and headroom
===============================

The figures of this section come from the loop and opamp_start benches
(``signoff sim signoff/orchid_tune.toml loop --corner C`` and ``... opamp_start
--corner C``), run on each version of the op-amp before its fix, on the schematic at the
halved impedance.

6.1 Outputs held at vss after pd fell
-------------------------------------

The first opamp_start run at slow read 5.42 us. After pd falls both outputs collapse to vss,
and the lvt input pair then sits below threshold at -40 C, so the outputs recover only
through its sub-threshold current. A start-up path was added: a weak pull-up on a detector
node, which pulls both first-stage outputs down while both op-amp outputs are low, and which
is open in power-down. The resized op-amp alone already gave 1.23 us, and with the path the
figure is 0.34 us at slow.

6.2 Tails near the edge of saturation
-------------------------------------

On the bias block's own 7.1 uA at slow, the op-amp tail kept 98 mV and the CMFB tail 61 mV
above Vdsat. A 60 um input pair lifted the op-amp tail to 124 mV only, and halving both the
width and the current of the CMFB error pair left its tail at 135 mV, because Vgs did not
fall. A 120 um pair at a lower current density and a 96 um CMFB pair at 5 times ib give
144 mV and 156 mV.

6.3 Common-mode phase margin of 54.6 deg
----------------------------------------

A CMFB tail cut to 2.5 times ib with a 1:4 mirror halved the mirror pole, and with 0.7 pF
Miller capacitors pm_cm_deg fell to 54.6 deg at fast. The tail went back to 5 times ib and
the mirror to 1:2.

6.4 Phase margin of 61 deg with the old nulling resistor
--------------------------------------------------------

With 0.6 pF Miller capacitors and the first 795 ohm nulling resistors, the differential
phase margin read 66.8 deg and the common-mode margin 60.5 deg. Nulling resistors of about
1.6 kohm gave 76 deg and 67 deg at slow.

7. Tracking, impedance and the drawn core
=========================================

The in-use figure below is track.spread_pct of the track bench with ``use = 1``
(``signoff sim signoff/orchid_tune.toml track --corner tt --at use=1``), and the nominal
figure is the same bench with ``use = 0``. Variants of the bank were run as scratch copies
of the deck with that bench's control section, whose decks are not kept.

7.1 Perimeter coefficient missing at res high
---------------------------------------------

With the poly's perimeter capacitance written as the kit's parameter
crpfsw_precision_1_1, every bench on the banks stopped at slow with "Undefined parameter
[crpfsw_precision_1_1]". The combined library that the benches load sets that parameter
only for some res/cap corners. tools/core_netlist.py now reads the value from the kit's
ngspice r+c file of each corner's res/cap setting and writes one netlist for each corner,
with numbers.

7.2 The kit's MIM coefficient cannot be altered
-----------------------------------------------

The first in-use deck scaled every MIM with ``alterparam sw_cap_mim_ca``, which ngspice
refused ("parameter not found"), since the kit writes that parameter with an expression
after its braces. The 1 pF unit became a subcircuit of the project's own, mim_unit, whose
side is a parameter that the bench alters.

7.3 A subcircuit listed twice with a .param inside
--------------------------------------------------

signoff writes mim_unit once as a cell and once ahead of the replica, which uses it. With
the side set by a ``.param`` line inside the subcircuit, ngspice stopped on the second copy
("Mismatch: 1 formal but 0 actual params"). The side is now a parameter of the
``.subckt`` line, which ngspice reads in both copies.

7.4 Full-size dummy channels on vrep
------------------------------------

With the impedance halved and a full-size dummy beside each replica switch, the in-use
spread was 1.85 % at tt on the schematic, falling by about 1.2 % from code 0 to code 63. In
use the capacitors grow with the code, while the fixed capacitance on vrep (switch
junctions, dummies, the comparator's input) does not, so the replica's share of fixed
capacitance falls as the code rises. Without dummies the switches' channels on vrep grow
with the code and follow the capacitors, and the spread was 0.79 %. Dummies in every bank
gave 1.69 %.

7.5 Half the impedance was not enough
-------------------------------------

Without dummies, at half the first cut's impedance, 0.79 % remained, most of it at the low
bits, whose long sections act as distributed RC lines at 1 MHz. A quarter of the first
cut's impedance (R 4.7 kohm, C2 16 pF, Cx 36 pF, Crep 146 units) gave 0.47 % without
dummies and 0.42 % with half-size dummies, on the schematic.

7.6 Nominal and in-use tracking pull apart
------------------------------------------

The nominal row reads the product at the corner's own capacitors, where the cutoff runs from
0.75 to 1.3 MHz over the codes and fixed time and capacitance terms do not cancel. At a
quarter of the impedance on the schematic, half-size dummies gave 0.97 % nominal and
0.42 % in use, and full-size dummies 0.55 % nominal and 1.00 % in use. The in-use row is
the one that the cutoff budget takes, so the dummy size is set by it, and the nominal row
stays open.

7.7 Switch fingers extracted one by one
---------------------------------------

On the extracted core the tune bench at tt took over 10 minutes and the track bench over
20 minutes. Magic extracts each finger of a switch as a device of its own (946 MOSFETs
against 96 in the schematic). tools/core_netlist.py merges parallel fingers into one
device with their widths and junctions summed, as LVS does, and the tune bench at tt now
takes 3.2 minutes.

7.8 Operating point only by gmin stepping
-----------------------------------------

Each AC run of the track bench spent about 8 s finding the operating point of the lpf and
the comparator together, whose plain Newton iteration fails and which then converges by
gmin stepping. The bench skips the Newton attempt (``.option noopiter``), runs one AC sweep
a code, powers the lpf down for the replica's transient and the comparator down for the AC
run, and predicts each code's capacitor scale from the last code's cutoff, which leaves one
reset a code. Both runs at tt now take about 6 minutes.

7.9 Wiring on the drawn core
----------------------------

On the extracted core, with half-size dummies, the in-use spread rose from 0.42 % on the
schematic to 0.60 % at tt. The straps of the sections' switch nodes move capacitance onto
node X as the high bits switch, and the steps at codes 16 and 32 grew. Quarter-size
dummies, which let the replica's capacitance rise a little with the code, gave 0.40 %.

7.10 Layout rule faults
-----------------------

The first layout had li.5 and m1.5 faults at the substrate ties and the switches' met1
strips, and was 353 um wide with every section-4 and section-5 switch at one row end. The
ties and strips were enlarged and the switch groups split between both row ends. At a
quarter of the impedance two faults followed. Contacts placed by rounding each edge to the
grid came 0.165 um apart (licon.2), so each contact's centre is now rounded first. The
32-finger switches put nfet fingers more than 15 um from the one substrate tie of their
cell (LU.2), so every switch cell has a tie on each side.

8. Crossings
============

8.1 Logic supply low, analog supply high
----------------------------------------

With vdda at 1.98 V and vddd at 1.62 V (case analog_high of the crossings, ``signoff sim
crossings/crossings.toml bank tune --corner analog_high --samples 0``), the macro tuned to
code 24 and its cutoff was 5.0 % low, and the bank's span fell to 1.647. The code lines came
from kit buffers on vddd, so the lvt switches at vdda/2 had only 0.6 V of gate drive, and
the replica's switches, whose channel starts at 0 V, tracked the filter's no longer. The
drivers of every line that reaches an analog block (code lines, discharge, enable and pd)
now run from vdda, and the same case tunes to code 29 with the cutoff 0.10 % low.

8.2 Kick at the low passive extreme after the one-period discharge
------------------------------------------------------------------

With one reference period of discharge, the compare bench at the crossing case
passives_low (ss, 1.62 V, -40 C, res and cap low, ``make crossings`` on commit dd87065)
moved vhalf by 2.18 mV against 1.0 mV, where the four-period discharge had held the row.
The bench's fixed code 53 crosses there at 292 ns, so the replica stands far above vhalf
when the discharge starts, the input device on vhalf turns fully on, and the dip it leaves
is not gone by the release. In the search at that case every ramp crosses long before the
sample edge and the code ends at 0 whatever the threshold, so no decision moves. The case
stays listed with the saturated code.

9. Comparator on the bias block
===============================

The figures of this section come from the compare bench, which takes the comparator's
current from the bias block and lets the divider settle for 32 reference periods before the
discharge (``signoff sim signoff/orchid_tune.toml compare --corner C --samples 0``, and
``--at vdd=1.45 --at vddd=1.45`` at slow for 1.45 V).

9.1 Folded cascode on the macro's own bias
------------------------------------------

The folded-cascode comparator of section 4 met its rows only on an ideal 10 uA source. On
the bias block its delay shifted by +1.81 ns at slow and -1.84 ns at fast against the limit
of 1.5 ns, and at slow with both supplies at 1.45 V it took 27.2 ns, 16.3 ns over typical.
The constant-gm bias's current follows 1/R squared of its poly, and the folding sources and
the CS stage, whose delays are set by current alone, followed that spread. The run at 1.45 V
was not taken apart further. The comparator is now a chain of three resistor-loaded
differential stages (gains about 4, 4 and 3) with loads of the same poly as the bias
resistor, so that each gain gm R follows a ratio of two poly resistors, then an output stage
on a Vgs-over-R current cell of its own and an inverter pair. Its delay is 6.05 ns at tt,
6.67 ns at slow, 5.73 ns at fast and 7.04 ns at slow and 1.45 V. Its 3-sigma offset over 30
samples at tt spans -1.28 to 1.13 mV (``.ci/run`` on commit 22f6dcc). This gives up the folded-cascode input stage of the
plan; the design review records it (L2).

9.2 vhalf moved by 7 mV during the charge phase
-----------------------------------------------

With the folded cascode and the first divider (22.5 kohm Thevenin, 6 pF), vhalf rose by
7.0 mV at tt (6.1 mV at slow, 8.0 mV at fast) from the release to the crossing. The tail of
the input pair rises as the current steers to the replica's side, and the 320 um2 gate of
the device on vhalf gives its charge back to vhalf. The divider is now 7.4 kohm Thevenin with
16 pF of decoupling, opened by one switch at its ground end that has full gate drive at
1.45 V, and two cross-coupled 0.26 pF plates from the opposite drains of the first stage
return the gate charge. vhalf now moves by at most 0.26 mV (fast).

9.3 Cutoff 1.8 % low after the comparator change
-------------------------------------------------

The new comparator decides 4.7 ns sooner, and vhalf no longer sits 4.8 mV high at the
crossing, so the loop ended two codes lower (27 against 29) and the cutoff at tt read
-1.78 % (tune bench at tt, nominal sample). The replica's count was first cut to 143 units
in the wrong direction, which gave -3.52 %: a smaller Crep asks for a larger R. The count
was then raised to 149 units (+0.67 % at tt, +0.42 % at slow, +0.54 % at fast) and set at
148 units, which gives -0.13 % at tt (code 29), -0.23 % at slow (code 53) and -0.31 % at fast
(code 7).

9.4 Folded-cascode input stage ahead of the resistor-loaded stages
-------------------------------------------------------------------

A folded-cascode input stage was tried in front of the resistor-loaded gain stages: an NMOS
pair folding into low-Vt PMOS cascodes, long PMOS folding sources, poly loads over a
common-mode diode, and cross-coupled plates from each input to the opposite cascode output.
The runs are the compare bench at tt, slow, fast and slow at 1.45 V, and 30 samples at tt.

- First cut, 200/1.6 pair and no plates: vhalf rose by 1.92 mV at tt. The pair's drains sit
  on the low-impedance folding nodes, so nothing returns the gate charge that the device on
  vhalf gives up. Plates of 10 um by 10 um cut it to 0.50 mV at slow and fast.
- With the folding nodes parked at vdd in power-down, each low-Vt cascode leaked 0.65 uA
  into its load at fast (1560 nA in all). The folding nodes now park low.
- The first stage's lag (its load times the second-stage gates and the plates) made the
  delay 10.73 ns at slow and 1.45 V against about 8.9 ns at tt. A smaller second-stage pair,
  a pair at L 1 and a first-stage gain of about 3 brought the shift at 1.45 V to +1.41 ns.
- With a 5 uA reference, the folding sources' gate line slewed across about 13 pF and was
  still 0.6 V from its final value 1 us after en at slow and 1.45 V. The reference is 15 uA.

The last version met the delay rows (+0.81 ns at slow, -0.32 ns at fast, +1.41 ns at 1.45 V)
but moved vhalf by 1.03 to 1.31 mV against 1.0 mV, spread its offset to -1.62 to +1.70 mV
(3 sigma) against 1.5 mV, and drew 438 nA at fast in power-down through a widened output
inverter. Larger plates would load the first stage and push the shift at 1.45 V past
1.5 ns, and more input-stage current would have to come from the later stages, since the
comparator already drew 292 of its 300 uA at tt. After three attempts the resistor-loaded
chain of section 9.1, which meets every row, stays in the macro.

10. Real-number model
=====================

10.1 Comparator model missed the release
-----------------------------------------

The replica model's comparator first waited for the crossing inside its ``always`` block, so
a discharge edge that came while it waited was not seen and the next decision was taken on
the previous charge. Each release now starts its own wait with ``fork ... join_none``, and a
wait whose charge number is no longer the current one does not set the output.

10.2 Parameters not applied at time zero
----------------------------------------

The bank, replica and biquad models compute their figures in ``always @*`` blocks. Icarus
does not run such a block at time zero, so the figures stayed at zero until the code first
changed, and a search that kept code 32 read a conductance of zero. Each model sets a
``loaded`` flag at the end of its parameter block and lists it in its sensitivity.

10.3 Results removed with the run's plot
----------------------------------------

The bank's deck frees each operating point's plot with ``destroy`` before the next code. Its
first version made its result vectors after the first run, inside that plot, so ``destroy``
removed them with it. The results are now made in the constants plot before the first run,
starting at -1, which no bank can read, so a run that sets none is seen.

10.4 Start-up file replaced
---------------------------

The model bench first ran ngspice with a start-up file of its own. This left out the kit's
settings that signoff's start-up file holds, and the kit's transistor models stopped with a
Pclm parameter error. The bench now runs with the start-up folder that signoff sets and
fails if it is not set.

10.5 Logic dead under a folder with capitals
--------------------------------------------

On a clean clone under a temporary folder whose name had capitals, the model bench's tuning
on transistors never raised ready, and ngspice warned of "mismatched XSPICE/co-simulator
input counts: 5/0". ngspice lowers the case of a model's string parameters, so the d_cosim
image named by its full path was not found and tune_ctrl stayed dead. The bench now links
the image into its run folder under a lower-case name and gives ngspice that name. The
failed measure of ready stopped the run, so no figure was printed.

11. Logic bench and flow
========================

11.1 Reset missed at time zero
------------------------------

The logic bench set pd high in its first statement at time 0, and Icarus could order that
edge before tune_ctrl's asynchronous reset was sensitive to it, so a case began from an
unknown state. The bench now raises pd 1 ns after time 0.

11.2 Case statement on strings
------------------------------

Icarus rejected a ``case`` statement and a ``?:`` chain on the suite's string. The suite is
chosen with ``if ... else`` instead.

11.3 Cases counted twice
------------------------

The first tally counted each check rather than each case, and one case name was used by two
cases, so a miss could hide behind a pass of the same name. Every case now has a name of its
own, the script fails on a repeated name, and the tally counts cases.

11.4 Model test bench compiled into the logic bench
---------------------------------------------------

The first compile took every file under ``model/``, so the model's own test bench became a
second top level. The logic bench leaves out files ending in ``_tb.sv`` and names its top.

11.5 Routed netlist not read by OpenSTA
---------------------------------------

Reading the flow's routed Verilog in OpenROAD stopped with error ORD-2010. The timing script
reads the routed database ``6_final.odb`` and its parasitics instead.

12. Folded-cascode comparator
=============================

The figures of sections 12.1 to 12.4 come from the compare bench with one reference period
of discharge after the settle wait (``signoff sim signoff/orchid_tune.toml compare --corner C
--samples 0 -j 2``, which also runs each corner with both supplies at 1.45 V, and
``--samples 30`` at tt for the offset). Delays are given as read, because the deck's typical
delay is the resistor-loaded chain's 6.05 ns, and a shift is taken against the tt delay of
the same version. The gate charges come from a one-device ngspice run at tt (the input
device with its gate at 0.9 V and its source current stepped from 0 to the tail current and
back to half of it), whose deck is not kept.

12.1 vhalf moved by 4.6 mV after a one-period discharge
-------------------------------------------------------

With the discharge cut to one reference period, the resistor-loaded chain of section 9.1 on
the divider of section 9.2 moved vhalf by 4.55 mV at tt from the release to the crossing,
3.73 mV at slow, 3.49 mV at slow and 1.45 V and 5.51 mV at fast. The replica waits at vdd
through the 32 settle periods, and when the discharge pulls it to 0 V the input device on
vhalf turns fully on. Its gate draws about 170 fC more than the neutralising plates return,
vhalf dips by 10 mV, and with 7.4 kohm and 16 pF (a time constant of 120 ns) the dip has
fallen only to 4.8 mV by the release. Its recovery during the charge phase is read as kick.
After four periods of discharge the dip had gone. The fix is in section 12.5.

12.2 Folded-cascode input stage, kick of 2.1 mV
-----------------------------------------------

The first attempt put a folded-cascode stage ahead of the chain's second and third stages,
output stage and inverters. It had an NMOS pair of 256/1.25 um on 64 uA folding into low-Vt
PMOS cascodes on wells of their own, 80 uA folding sources degenerated by 2.7 kohm of poly
and biased from a quarter-size device over four times that resistor, and 5.2 kohm loads
over a common-mode diode at the second pair's current density. vhalf was decoupled by 16 MOS
gates of 400 um2 (NMOS to vss, and low-Vt NMOS channels under a gate at vdd), about 48 pF,
with the divider unchanged. At tt the delay was 7.44 ns and the kick 2.14 mV, at 352 uA
against the chain's 298 uA. At tt and 1.45 V the delay was 8.02 ns and the kick 1.19 mV.
vhalf dipped by 4.1 mV at the discharge, and 2.9 mV remained at the release.

12.3 Clamps on the input and the tail
-------------------------------------

The second attempt held the gate of the vrep-side device a threshold below vdd with a low-Vt
pass device in series with inp, gated by en, and a 0.13 uA bleed to ground. The kick was
2.19 mV at tt and the delay 7.83 ns. Once the pass device is off the clamped gate floats,
and the pair's channel lifted it to 2.3 V as the folding node rose after en. The bleed had
brought it down only to 1.85 V by the discharge. A PMOS on the tail with its gate at vss,
tried in the same run series, held the tail at 1.02 V instead of 1.15 V and left the kick at
2.14 mV.

The one-device run explains both. The 256/1.25 device takes 247 fC as it turns on to 64 uA,
and only about 80 fC of it while its source is above 0.5 V, so a lower tail changes little.
It gives back 33 fC at the crossing. The neutralising plates swing in proportion to the
device's current and stand at half their swing at the crossing, while about half of the dip
is left at the release, so their share cancels. The kick then stays near half of 247 fC less
33 fC, about 90 fC, over vhalf's capacitance.

12.4 Shorter input pair on more decoupling
------------------------------------------

The third attempt used a 320/0.8 um pair (184 fC on, 24 fC back at the crossing), 8.5 um
plates and 20 MOS gates of 400 um2 on vhalf (about 60 pF). The table lists its figures.

==============  ==========  =========
Case            Delay (ns)  Kick (mV)
==============  ==========  =========
tt              7.13        1.32
tt, 1.45 V      7.75        1.04
slow            7.99        1.00
slow, 1.45 V    8.51        1.49
fast            6.86        1.78
==============  ==========  =========

Against its own 7.13 ns the delay shifted by +0.86 ns at slow, +1.38 ns at slow and 1.45 V
and -0.27 ns at fast. The offset over 30 samples at tt spanned -2.04 to +2.11 mV (3 sigma
about the mean) against 1.5 mV, and the stage drew 352 uA at tt. The kick missed 1.0 mV at
every corner but slow, and the offset was worse than the first folded cascode's of section
9.4. After three attempts the resistor-loaded chain of section 9.1 stays in the macro
unchanged, since it meets the offset row.

12.5 First discharge four periods before the search
----------------------------------------------------

The dip of section 12.1 must be gone by the first release. A divider of two 3.7 kohm units in
each half (3.7 kohm Thevenin) on 6 pF of MIM plates, a time constant of 22 ns, did that: the
chain's kick was 0.29 mV at tt, 0.36 mV at slow, 0.33 mV at slow and 1.45 V and 0.42 mV at
fast. It drew 122 uA against 61 uA, and the power while tuning at tt rose from 2.73 to
2.84 mW, so it was not kept. With 8 pF the kick was 0.59, 0.76, 0.73 and 0.59 mV, and more
capacitance (the chain with about 60 pF of MOS gates gave 1.51 mV at tt) only slows the
recovery.

Only the first discharge of a search starts from vdd. Every later one starts from the end of
a charge phase, near vhalf at the codes that decide the last bits, where the input device
is already half on. tune_ctrl now raises dis four reference periods before the end of the
settle wait, so the first discharge lasts four periods, as every discharge did before, and
each later one lasts one period. The divider keeps 7.4 kohm and 16 pF.

The compare bench follows the same timing. Its first charge phase stands for the search's
first period, whose decision is not used, and prints its kick as ``kick_first_mv``. The
delay and the kick rows are read in the second charge phase, after a one-period discharge
at the sample edge, as in the first deciding period, which still carries what is left of
the first dip. That phase runs for 1 us, so that a ramp which crosses after the sample at a
crossing case is still measured. A first version of the bench ended its second phase 500 ns
after the release and read the rows in the first phase, so at five of the seven crossing
cases, where the bench's fixed code crosses later than 500 ns, the run gave no value. The
table gives the chain's figures (``signoff sim signoff/orchid_tune.toml compare --corner C
--samples 0 -j 2``).

===============  ==========  ===========  ==========
Case             Delay (ns)  First (mV)   Kick (mV)
===============  ==========  ===========  ==========
tt               6.04        0.109        0.244
slow             6.69        0.144        0.310
slow, 1.45 V     7.05        0.070        0.385
fast             5.75        0.263        0.051
===============  ==========  ===========  ==========

The comparator's output falls within 3 to 6 ns of the next discharge at every corner.

12.6 Folded cascode with the four-period first discharge
--------------------------------------------------------

With the timing of section 12.5 and the divider at 7.4 kohm and 16 pF, the stage of section
12.4 moved vhalf by 0.60 mV at tt in the first charge phase and 0.42 mV in the next (the first
version of the bench, which read both phases and took the larger), 0.57 and
0.29 mV at slow, 0.05 and 0.49 mV at slow and 1.45 V, and 0.85 and 0.82 mV at fast. Its
delays of 7.14, 7.99, 8.52 and 6.87 ns shift by +0.85, +1.38 and -0.27 ns from tt, so the kick
and delay rows hold, and only the offset of section 12.4 (-2.04 to +2.11 mV) misses.

The fourth attempt sized the stage for offset, by the kit's mismatch coefficients (3.36 mV um
for the NMOS threshold, 5.86 mV um for the PMOS and 2.06 % um for the poly sheet): a 400/0.8
input pair, folding sources of 192/2 on 2.7 kohm degeneration 5.73 um wide, loads 5.73 um wide
and 9.5 um plates. Its figures (``signoff sim signoff/orchid_tune.toml compare --corner C
--samples 0``, first version of the bench) are listed below.

==============  ==========  ===========  ==========
Case            Delay (ns)  First (mV)   Next (mV)
==============  ==========  ===========  ==========
tt              7.65        0.70         0.47
slow            8.68        0.68         0.32
slow, 1.45 V    9.18        0.75         0.41
fast            7.37        0.98         0.91
==============  ==========  ===========  ==========

The delay at slow and 1.45 V shifted by +1.53 ns against 1.5 ns. The offset run at tt was
stopped after 13 of its 30 samples, whose mean of 0.035 mV and sigma of 0.515 mV already gave
-1.51 to +1.58 mV at 3 sigma. The stage drew 358 uA at tt against the chain's 298 uA, so the
power while tuning would rise by about 0.11 mW. The estimate from the coefficients had been
0.36 mV of sigma. The input pair runs in moderate inversion at 32 uA, so its gm, and with it
the first stage's gain, is lower than the estimate took, and the folding sources, loads and
second pair weigh more at the input.

12.7 Larger input pair and plates
---------------------------------

The fifth attempt raised the input pair to 480/0.7, the second pair to 48/1.5 and the plates
to 11 um, for more gain ahead of the second pair and a smaller kick. The kick fell to 0.42 mV
at tt and 0.55 mV at slow and 1.45 V, but the load on the first stage's outputs slowed it to
8.84 ns at tt and 10.43 ns at slow and 1.45 V, a shift of +1.59 ns, and at fast the output did
not switch in the first charge phase (the measure found the next rise 633 ns after the
crossing). A variant without the third stage did not switch at slow or fast either. Neither
was analysed further. After these attempts the resistor-loaded chain of section 9.1, which
meets every compare row, stays in the macro, and the departure stays open with the fourth
attempt's figures as the best.

13. Supply monitor
==================

The monitors now compare each supply against a bandgap of the Kuijk kind, with a comparator
of 20/5 low-Vt inputs each. bias_ok's filter charges 0.8 pF at about 0.6 uA to rise (about
1.2 us) and discharges it at about 1.5 uA to fall (0.8 us at tt). The thresholds come from the monitor bench, which crosses them at 2 mV/us with the other
supply at either end of its range
(``signoff sim signoff/orchid_tune.toml monitor --corner C --samples 30 -j 1 --at v_other=V``).
Over 30 samples the rising thresholds reach at most 1.566 V at mean plus 3 sigma (tt, vdda
monitor) and the falling ones at least 1.476 V at mean minus 3 sigma (fast, vdda monitor),
with sigma 7.2 to 11.5 mV. The same bench on the previous reference read the vddd monitor
rising at 1.567 V nominal at fast with vdda at 1.98 V. The kit's model of the
W3p40L3p40 PNP draws its saturation current mismatch at 0.13 times that of the small unit, so
the samples carry little PNP mismatch, and the spread comes from the amplifier and R0.

13.1 Low-Vt PMOS beyond the model's length
------------------------------------------

The first loads of the bandgap's amplifier were 8/40 low-Vt PMOS. The kit's model set that
signoff reads bins pfet_01v8_lvt up to a length of 20.2 um, so ngspice stopped with "could
not find a valid modelname" (monitor bench, tt). No device of the block is now longer than
20 um.

13.2 Amplifier load at the edge of saturation
---------------------------------------------

With 8/20 loads (overdrive about 0.5 V) and an 8/1 output PMOS, o1 sat only 0.52 V below the
supply at fast, so the output-side load was near its linear region. The amplifier then held
va 3.2 mV below vb and vbg rose to 1.267 V, and the vddd monitor rose at
1.559 V at fast against 1.531 V at tt and 1.521 V at slow (monitor bench, vdda at 1.98 V,
nominal). The loads are 16/16 (overdrive about 0.3 V) and the output PMOS 2/1, which lowers
o1, and the three corners then read 1.502, 1.505 and 1.500 V before the divider was trimmed.

13.3 Thresholds moved by the sweep
----------------------------------

With the supply swept at 10 mV/us, the vdda monitor fell at 1.468 V and the vddd monitor at
1.486 V at slow, and vref read 20 mV apart on the way down and on the way up at the same
supply. The amplifier's load gates (2.6 pF) and its Miller capacitor must follow vdda, which
at 10 mV/us takes about 26 nA from a 1 uA branch, about 1 mV at the amplifier's input and
11 mV on vbg. The bench now crosses the thresholds at 2 mV/us and the amplifier's tail is
4 uA.

13.4 bias_ok high at 1.27 V during a supply ramp
------------------------------------------------

In the startup bench's case b (both supplies ramp over 20 us with pd low, tt) bias_ok first
rose at 1.27 V. The bandgap's start-up let go of o1 once vref passed an NMOS threshold, about
0.45 V, while the amplifier still sat near the balanced point at zero PNP current, and a low
vref makes every supply read as good. A rising filter of 2 us alone still let bias_ok rise at
1.34 V, because the filter's first inverter switched at about 0.55 V with a 1.35 V supply. The
flag now also waits for vref to pass a Vgs plus I R level of about 0.78 V (the previous
reference cell, through a third comparator), the first inverter's NMOS is 1 um long, and the
rising filter is about 1.2 us. bias_ok now rises at 1.71 V at tt and 1.70 V at fast, after the
ramp has passed the threshold by the filter time, and at 1.62 V at slow, after the ramp ends.
t_start_us is 2.65 us at tt, 3.85 us at slow and 1.94 us at fast, against 0.51, 0.81 and
0.35 us before, and the tune bench's wake-up at slow is 12.50 us
(``signoff sim signoff/orchid_tune.toml tune --corner slow --samples 0``, with the shorter
discharge of main merged).

13.5 Power-down current through the start-up detector
-----------------------------------------------------

With its detector node floating in power-down, the bias block drew 0.17 uA in the startup
bench's case a at tt, against 0.0017 uA before. A PMOS that pulled the node to vdd in
power-down raised it to 0.53 uA at tt and 0.84 uA at fast, because the detector's pull-up PMOS
then conducted from the node into the grounded vdds. An NMOS now pulls the node to vss in
power-down: 0.0011 uA at tt and 0.019 uA at fast, and the standby bench reads 0.751 uA at fast
for the whole macro (``signoff sim signoff/orchid_tune.toml standby --corner fast``).

13.6 Falling filter as a difference of two currents
---------------------------------------------------

The first falling filter discharged dly through an NMOS source while the PMOS source kept
charging it. At slow the difference was small: a loss of vddd to 1.3 V pulled bias_ok low only
after 5.5 us, and a loss of vdda never did within 6 us (startup bench, slow). A PMOS switch
driven by okb now opens the charging source while any input reads bad. A loss now pulls
bias_ok low after 0.78 and 0.79 us at tt, 1.33 and 1.85 us at slow and 0.48 and 0.45 us at
fast (vddd, vdda), and a dip of 100 mV for 50 ns on either supply leaves it high at every
corner.

13.7 Stall of order 3 below the new rising threshold
----------------------------------------------------

The powerup bench's order 3 held both supplies at 1.52 V through the tuning, just above the
previous threshold at slow. With the rising thresholds now at 1.53 to 1.54 V nominal, bias_ok
waited for the final rise, ready rose at 49.5 us and tune_fit found ready low in its window
(``--corner fast --at vddd=1.62`` with order 3). The stall is now at 1.56 V, above the rising
threshold's mean plus 3 sigma at slow (1.560 V), and slow_ramp reads -0.23 % with ready at
31.3 us (``signoff sim signoff/orchid_tune.toml powerup --corner slow --samples 0 --at order=3``).

14. Bench repairs
=================

The runs below are ``signoff sim`` runs at one corner on the nominal sample, in the form
``signoff sim signoff/orchid_tune.toml BENCH --corner CORNER --samples 0 -j 1 --out RUN``.
Runs on a broken copy of a deck used a configuration outside the project that includes
``signoff/orchid_tune.toml`` and adds the copy as a bench of its own.

14.1 Failed runs passed through tee
-----------------------------------

``make track-corners`` and ``make crossings`` piped signoff through ``tee``, so a failed run
left the target with exit status 0. With a ``signoff`` first on PATH that exits 1,
``make track-corners`` ended with status 0 before the change and 2 after it. The targets now
write the log, print it and stop on a failed run, as ``make tune`` does. ``signoff sim``
exits 1 on a missed row as well as on a failed run (seen with a row of 10 uV on the noise
bench), and three crossing cases miss rows by design of the specification's ranges (see
``signoff/pending``). ``make crossings`` therefore writes its table first and then fails with
the run, and it will fail until those rows are met. The crossing runs themselves were not
repeated.

14.2 Phase margin read at code 32 only
--------------------------------------

The loop bench measured both loops at code 32, where the filter loop is not at its worst.
The bench now sets the open loop's code bits from the control section, reads both loops at
codes 0, 32 and 63, prints each code's crossing and margin, and reports the smallest margin
of each loop as ``pm_dm_deg`` and ``pm_cm_deg``. A code without a unity-gain crossing fails
that figure.

.. list-table::
   :header-rows: 1

   * - Run
     - Filter loop, codes 0 / 32 / 63
     - Common-mode loop, codes 0 / 32 / 63
   * - loop, tt
     - 69.08 / 66.36 / 64.30 deg
     - 67.04 / 64.22 / 61.87 deg
   * - loop, fast
     - 66.36 / 63.38 / 61.26 deg
     - 67.43 / 64.24 / 61.69 deg

The rows now read 64.30 and 61.87 deg at tt, 61.26 and 61.69 deg at fast, against 55 and
50 deg. The previous deck, run at tt from a copy, gave 66.36 and 64.22 deg, the same as the
new deck's code-32 figures. The slow corner was not run.

The first run of the new deck failed its ``alter`` lines ("no assignment found"), because
the supply level that they read came from a node that was not saved, so every code ran at
code 32. The deck now saves ``vdd``.

14.3 THD and noise without a check of their own level
-----------------------------------------------------

Neither bench checked the signal it measured, so a weak or dead op-amp would have read low
distortion and low noise. The THD bench now prints the output swing at both codes and fails
``thd_dbc`` unless both are 1.2 Vpp differential within 5 %. The noise bench measures the
passband gain at 1 kHz after the noise run and fails ``vn_uvrms`` unless it is within 5 % of
one.

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
   * - thd, tt
     - 1.177 and 1.162 Vpp at codes 0 and 63, -88.97 dBc
   * - thd, fast
     - 1.175 and 1.159 Vpp, -92.83 dBc
   * - noise, tt
     - passband gain 0.974, 41.26 uV
   * - copy of thd with 0.25 V instead of 0.3 V on each input, tt
     - 0.981 and 0.968 Vpp, ``thd_dbc failed``, row not measured, exit status 1
   * - copy of noise with an AC magnitude of 0.9 on the input, tt
     - passband gain 0.876, ``vn_uvrms failed``, row not measured, exit status 1

14.4 Junctions of the replica dummies counted twice
---------------------------------------------------

Magic writes the whole diffusion of vrep of one type on one terminal of a device whose
drain and source both lie on vrep: as = 116.7 um2 and ps = 839.8 um on one finger of the
bit-5 nfet dummy, and 29.18 um2 and 236.0 um on one finger of the bit-4 pfet dummy. Its other
dummy fingers carry their drain strips only. tools/core_netlist.py summed the fingers and
halved the sum, which gave the bit-5 nfet dummy 125.9 um2 (18.3 um2 drawn) and the other
dummies half of their strips. The replica switches' own terminals on vrep were counted per
device as well, so the node held their diffusion twice.

A device with drain and source on one net now takes its junctions from its drawn cell,
nf + 1 strips of 0.29 um by w/nf (tools/gen_rbank.py), each counted once. The script checks
that each of Magic's dummy fingers carries a whole or a half strip of that size, and fails
otherwise.

The hand count takes from layout/rbank_core.py the strips that touch vrep: the source
strips of each replica switch cell (nf/2 + 1 of its nf + 1 strips, or one for a single
finger) and every strip of each dummy cell. The capacitance is that of the vrep devices alone in ngspice with the kit's
tt models, AC at 1 MHz, code 0 (every replica switch off), and the other nets held at DC,
taken once with the netlist's junctions and once with all of them at zero. The difference is
the junction capacitance.

.. list-table::
   :header-rows: 1

   * - vrep
     - nfet diffusion
     - pfet diffusion
     - Junction capacitance at vrep = 0 / 0.45 / 0.9 V
   * - before
     - 212.6 um2, 1529 um
     - 53.2 um2, 430 um
     - 329.5 / 286.3 / 263.7 fF
   * - after
     - 116.7 um2, 839.8 um
     - 29.18 um2, 236.0 um
     - 165.4 / 141.3 / 128.5 fF
   * - hand count
     - 116.7 um2, 839.8 um
     - 29.18 um2, 236.1 um
     - 165.4 / 141.3 / 128.5 fF

Magic's whole-net figure equals the hand count, so the extra capacitance was the double count
alone, 0.135 to 0.164 pF on the replica node of about 152 pF. The tune bench at tt, run before
and after the change, gave code 29 and a tuned cutoff error of -0.1285 % both times, with
ready 9.25 us after the wake-up. The replica's crossing of vhalf came 0.46 ns earlier in
each SAR period after the change, about 0.1 % of its 480 ns, which is well inside one code
step of about 1.2 %. Crep, trimmed against the larger node, was not trimmed again in this
change.

14.5 Core layout described as interleaved
-----------------------------------------

The layout script, the datasheet and the README called the core interleaved with the replica
at the row centre. What is drawn is five mirror-symmetric rows, in which each row holds runs
of up to 16 units of every bank in the order x1p x1n x2p xrep x2n x3p x3n and the same runs
mirrored, while the seven one-unit sections of bit 5 sit side by side in the middle of the
top row. The text now says so. After the change to the script's comments, ``make layout``
wrote a GDS equal record for record to the previous one except for the dates that gdstk
writes, with the same 45,902 polygons and 23 labels in rbank_core. The core's bounding box
is 333.37 um by 196.02 um (65,347 um2).

14.6 pd raised in the middle of the search
------------------------------------------

No row held a pd pulse during the search. The tune bench takes ``pulse = 1`` to raise pd for
1 us in the third SAR period and counts the wake-up from its fall, and the rows
``pd_pulse_cutoff`` and ``pd_pulse_ready`` hold its cutoff within 3 % and exactly one rise
of ready, counted over the whole run from the saved waveform. With tune_ctrl's SAR period of
five reference periods (625 ns), the code lines of the tune bench's wake record at tt change
at 8.128 us (bit 5 decided) and 8.753 us, so the third period runs from 8.13 to 8.75 us and
the pulse starts at 8.44 us, in its charge phase. The measurement starts at 24 us instead of
19 us in this case.

In the run at tt with ``--at pulse=1`` the code returned to 32 within 3 ns of the pulse, the
search ran again after pd fell at 9.44 us, and ready rose once, at 18.63 us (9.19 us after
the pulse), on code 29 with a cutoff error of -0.1286 %. The nominal case of the same deck
gave -0.1285 % and 9.25 us, as before the change. A copy of the deck with the pulse at 12 us,
after ready, counted two rises and missed the row (exit status 1).

15. Capacitor array
===================

cap_core is drawn by layout/cap_core.py (``make layout``), 501.7 um by 345.9 um
(173,560 um2, figure cap_core.area_um2), and checked with
``signoff run signoff/cap_core.toml --only drc,lvs,pex -v``. Its caps bench and its LEF view
are not built in this tree, so the locked row cap_ratio_extracted and the lef check were not
run. Magic's extraction (``signoff extract signoff/cap_core.toml cap_core``, capacitance
only) adds 2831.8 fF (figure cap_core.wiring_fF) to the 216 units of the schematic, shared
out as the table below shows. The planted fault (tests/faults/vrep_exit_shorted.patch) was
caught by lvs in ``signoff run signoff/cap_core.toml --only faults -v``.

.. list-table::
   :header-rows: 1

   * - Between
     - Capacitance
     - Counted in cap_ratio_extracted as
   * - vrep and vss
     - 1441.1 fF
     - Crep
   * - vrep and the filter's nets
     - 1.1 fF in all
     - Crep
   * - vgp and outp, vgn and outn
     - 131.4 fF each
     - C2
   * - xp and xn
     - 304.8 fF
     - Cx, twice in C1
   * - xp and vss, xn and vss
     - 182.1 fF, 182.2 fF
     - C1
   * - outp and vss, outn and vss
     - 132.9 fF each
     - not counted
   * - vgp and vss, vgn and vss
     - 31.1 fF each
     - not counted
   * - other pairs of filter nets
     - 0.6 to 29.1 fF each
     - not counted

Magic adds each bottom plate's met3 capacitance to the substrate, which the ptap ring ties to
vss. A single unit with a ptap strip, drawn outside the project and extracted by Magic with
the commands of the lvs check, gave 10.03 fF from its bottom plate to vss, 1.38 fF from its
top plate to vss and 8.04 fF between its plates. The last comes from the met4 cross over the
bottom plate, which Magic's capm layer does not shield, and every unit carries the same
cross. In the array the 16 plates of outp carry 132.9 fF and each X node 182 fF with its 18
plates and its spine track. With a unit of 999.9 fF at tt, these figures put
Crep / sqrt(C2 x C1) at +0.014 % from 148 / sqrt(16 x 72), and at +0.013 % and +0.015 % for a
unit 10 % larger or smaller. That is a hand calculation from build/extracted/cap_core.spice,
not the row's bench.

15.1 Port-order item without the LEF view
-----------------------------------------

``signoff run signoff/cap_core.toml --only drc,lvs,pex -v`` ends with ``SIGNOFF FAIL``,
because the lvs check's item cap_core/port_order reads the LEF view that
``[library]`` names (build/lef/cap_core.lef), which is not built in this tree. The same
check's device match passed (216 devices and 8 ports match), and drc and pex passed, with no
violation in KLayout's deck or Magic's full rules. The area figure is given only by a
passing lvs check, so it was read from a run of the same checks through a configuration
outside the project, which includes signoff/cap_core.limits.toml and names the same cell,
layout and schematic without the lef key (``SIGNOFF PARTIAL``, drc, lvs and pex passed).
Nothing in the layout was changed for this item.

16. Benches on the capacitor array
==================================

C2p, C2n, Cx and the replica's Crep are placed as one block, cap_core, in the top level and in
every bench that held the filter's capacitors or the replica. The runs below are ``signoff
sim`` runs at one corner on the nominal sample, in the form ``signoff sim CONFIG BENCH
--corner CORNER --samples 0 -j 1 --out RUN``, with CONFIG ``signoff/orchid_tune.toml`` unless
named. Runs of an older copy of a deck used a configuration outside the project that includes
``signoff/orchid_tune.toml`` and adds the copy as a bench of its own.

16.1 Unit scaling of the track bench out of reach of an extraction
------------------------------------------------------------------

The in-use case of the track bench scaled every 1 pF unit through ``alterparam mim_unit
side``, which reaches mim_unit instances only. The array's schematic and its extraction hold
the kit's MIM devices directly. The kit's MIM model reads its area capacitance from
``sw_cap_mim_ca`` and its edge from ``sw_cap_mim_dw``, while ``camimc`` and ``cpmimc`` in the
kit's res/cap files are read by no MIM model of the library that signoff includes. In a
scratch deck in plain ngspice, one 22.21 um unit at the kit's cap-high parameters read
1.124426 pF before and after each of these: ``alterparam sw_cap_mim_ca`` (refused as "not
found", since the kit's line holds an expression followed by a Monte Carlo term), a second
``.param sw_cap_mim_ca`` after the kit's (ngspice keeps the first definition), the same
``.param`` inside an enclosing subcircuit, and the parameter on the instance line.

The bench now sets the plate length ``lc`` of the kit's MIM subcircuit with ``alterparam
sky130_fd_pr__cap_mim_m3_1 lc``, from the corner's own edge term. In the scratch deck a factor
of 1.05 gave 1.180648 pF (1.124426 pF times 1.05 is 1.180647 pF), and a 10 by 30 um device
took the same factor. The first cut scaled every MIM device of the circuit, the op-amp's
Miller and CMFB capacitors, the comparator's and the bias block's included, and the in-use
spread read 0.5823 % (``track --at use=0,1 -j 2``, schematic of the array). The factor is
now weighted by the device's size, 1 for the 22.21 um unit and 0 from 1 nm off. The vhalf
decoupling of the replica block is made of the same unit and is scaled as well.

The table below gives the in-use spread (``track --at use=1``, tt) before the array was drawn,
on the same circuit with the old and the new scaling.

.. list-table::
   :header-rows: 1

   * - Run
     - Spread
   * - tree before the split, old deck and old scaling
     - 0.4357 %
   * - split, old deck on a copy of cap_core made of mim_unit instances
     - 0.4321 %
   * - split, new scaling
     - 0.4311 %

The two scalings differ by 0.0010 % on the same circuit. The split itself moved the figure
by 0.0036 %, and the nominal case (``use=0``) by 0.001 %, from 1.5291 % to 1.5281 %.
The CI run of commit dd87065 read 0.4112 % for the tree before the split, 0.025 % below the
rerun here, and the cause was not traced.

16.2 Caps bench refused at slow and fast
----------------------------------------

The first caps bench held every port at 0 V DC. At tt it ran, and at slow and fast
(``signoff sim signoff/cap_core.toml caps --corner slow,fast``) signoff refused it because the
deck never used ``{vdd}``, which the locked row's corners set. The ports now sit at vdd/2,
the common mode of the filter's nodes and the comparator's threshold on vrep. The MIM
devices are linear, so the figures did not move at tt.

The caps bench on Magic's extraction of the array (``signoff sim signoff/cap_core.toml caps
--corner tt,slow,fast``) then read a ratio error of -0.0162 % at tt, -0.0144 % at slow and
-0.0183 % at fast, against 0.3 %. At tt the array holds C2 = 16.131 pF, C1 = 72.831 pF and
Crep = 149.43 pF on each half, so its wiring adds 0.82 %, 1.16 % and 0.97 % to the drawn
units.

16.3 Macro benches on the extracted array
-----------------------------------------

With cap_core's layout key in ``signoff/orchid_tune.toml``, every bench of the macro
simulates Magic's extraction of the array beside the extracted rbank_core. The table below
gives the figures at tt before the array was drawn (CI run of commit dd87065), on the
schematic of the split, and on the extracted array. A dash marks a bench that was not run
on the schematic of the split.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Before the split (CI)
     - Split, schematic
     - Extracted array
   * - tune, tuned cutoff error
     - -0.1289 % (code 29)
     - -0.1278 % (code 29)
     - -0.0286 % (code 30)
   * - tune, wake-up and active power
     - 11.38 us, 2.744 mW
     - 11.38 us, 2.744 mW
     - 11.38 us, 2.747 mW
   * - loop, filter and common-mode phase margin
     - 64.29 and 61.85 deg
     - 64.28 and 61.81 deg
     - 63.05 and 61.18 deg
   * - noise
     - 41.27 uV
     - \-
     - 41.32 uV
   * - thd
     - -88.95 dBc
     - \-
     - -88.94 dBc
   * - compare, kick
     - 0.2442 mV
     - \-
     - 0.2413 mV
   * - opamp_start
     - 0.1673 us
     - \-
     - 0.1673 us
   * - track, nominal and in use
     - 1.5291 % and 0.4112 %
     - 1.5281 % and 0.4311 %
     - 1.5081 % and 0.5129 %

The tuned cutoff moved by +0.10 %, less than one replica unit (about 0.66 % of the node).
The wiring's capacitance does not follow the in-use factor, which scales the units alone,
so the in-use spread rose by 0.08 % and stays below 0.6 %. The nominal spread remains
pending. These runs simulated a copy of the array's GDS made before its script
was committed. The CI run of commit 5d2fc74, on the committed array, read the same cutoff
error (-0.0286 % at tt) but 0.4779 % in use and 1.5088 % nominal. The cause of the
difference in the in-use figure was not traced. The compare bench's delay shift at tt and 1.45 V read 0.315 ns, the standby bench
0.0092 uA, and the powerup bench -0.0285 % to -0.0289 % over its six cases, each taken at tt.

16.4 Model without the array's wiring
-------------------------------------

The model bench took C2 and Cx as the unit counts of spice/cap_core.spice times one
simulated unit, while its replica capacitance comes from a transient on the simulated
netlist. On the extracted array the filter's capacitance grew by about 1 % and the model's
did not, and the model's cutoff against the transistors moved from -0.3047 % (CI run of
commit dd87065) to +0.4389 % (``model``, tt, code 30 on both). The model bench now runs the
caps bench's deck (benches/caps.sp) on the simulated array, and the model takes C2 and half
of C1 from it as the mean of both halves. A first form of this held a second cap_core in
the op-amp deck with the caps bench's measurement written again, and was replaced by the
caps deck itself. On commit fb7b92a with that change, the model bench at tt
(``signoff sim signoff/orchid_tune.toml model --corner tt --samples 0``) read -0.2857 % with
C2 = 16.146 pF and Cx = 36.424 pF, as the CI run of commit 921101c read with the first form. The bench fails
when a half lies more than 5 % from its drawn units. The next run gave -0.3744 % at tt with
C2 = 16.131 pF and Cx = 36.416 pF in the model, and the same code 30 on both.

16.5 Replica capacitor fault on the schematic alone
---------------------------------------------------

The planted fault tests/faults/replica_cap_count.patch now leaves ten Crep units out of
spice/cap_core.spice. Once the macro's benches simulate the array's layout, the schematic no
longer reaches them. With the patch applied, the tune bench (``tune --at pulse=0``, tt) read
-0.0286 % on code 30, as without it, so the fault's row function_typical is no longer
failed. The layout drawn by layout/cap_core.py must lose the same ten units for the fault to
reach the macro.

The patch now trims the replica in layout/cap_core.py and in spice/cap_core.spice together,
to 138 units, and the fault's build remakes the layout. Its first form turned the first five
places of the bottom replica row and the last five of the top row into dummies. On a patched
copy, ``signoff run signoff/cap_core.toml --only lvs,pex,spec`` failed lvs with two top
plates on nets of their own (at 145.26, 24.21 um and 252.6, 290.52 um) and read -56.09 % on
cap_ratio_extracted, so part of the replica was cut off its net. The cause was not traced. The
tune bench on that copy (``tune --at pulse=0``, tt) ended at code 0 with -25.31 %. The ten
dummies now take five places at each end of the two outer replica columns, where every
replica unit keeps its net. On a patched copy lvs passed (206 devices
and 8 ports match), cap_ratio_extracted read -6.77 % at fast, and the tune bench read
-6.72 % on function_typical, which the fault entry names.

16.6 In-use tracking at slow on the extracted array
---------------------------------------------------

``make track-corners`` on commit 1bb30c0 read 0.6008 % peak to peak in use at slow against
the 0.6 % of track_in_use, a row that CI runs at tt only. The same bench at slow
(``signoff sim signoff/orchid_tune.toml track --corner slow --at use=1 --samples 0``) on a
copy of that commit whose configuration simulated the array's schematic instead of its
extraction read 0.506 %. The array's extraction therefore adds about 0.09 % at slow, where
the in-use factor runs from 0.62 to 1.07 and the fixed capacitance that it does not scale
weighs most at the smallest factor. The fixed capacitance that the row's ratio counts adds
about 0.17 % of Crep on vrep and 0.30 % of C1 on each X node (section 15), which by a
first-order estimate account for only about 0.02 % of spread, so the remainder is not explained yet.
The outputs' 133 fF of bottom-plate capacitance and the virtual grounds' 31 fF load the
op-amp, which is slowest at slow, and are among the capacitors to vss taken out in one of
the runs below. At fast the in-use
spread read 0.4021 % (``signoff sim ... track --corner fast --at use=1``, same commit) and at
tt 0.4779 % (CI run of commit 5d2fc74).

Two runs of the same bench at slow, each on a copy of Magic's extraction with some of its
capacitors taken out and named by the macro's configuration in place of the extraction,
split the 0.09 % up. Without the couplings between different filter nodes other than C2's
and Cx's own (the spine's neighbours xp and outn, outn and vgp, vgn and outp, outp and xn,
14 to 29 fF each), the spread read 0.5559 %. Without every capacitor to vss, 1.44 pF on
vrep among them, it read 0.5777 %.

16.7 Shielded spine
-------------------

The spine's order is now vgp outp vss xp xn vss outn vgn. Each pair of neighbours is either a
capacitor's own two nets or a net beside a vss shield, and both shields are tied by a met4 jog
to the vss line at the ring's height. The array grew to 505.3 um by 345.9 um. On commit
1bb30c0 with this change, ``signoff run signoff/cap_core.toml`` passed (DRC, LVS, extraction,
LEF, fault), and the caps bench read -0.0751 % at tt, -0.0669 % at slow and -0.0850 % at fast,
where C2 gained about 15 fF on each side from its nets' new adjacency. The coupling between
an X node and the opposite output fell from 29.1 to 13.8 fF, and that between a virtual ground
and the opposite output from 14.1 fF to below 5 fF. The in-use spread
(``signoff sim signoff/orchid_tune.toml track --corner CORNER --at use=1 --samples 0``) read
0.5287 % at slow, 0.4255 % at tt and 0.3596 % at fast, so track_in_use holds at every corner
again. In the same tree at tt, the tune bench read a cutoff error of -0.2112 %, the loop bench
63.26 and 61.15 deg, the noise bench 41.29 uV and the THD bench -88.94 dBc.

17. LEF views
=============

``make lef`` runs Magic on tools/lef_write.tcl once for each drawn block. The runs below
were made from the project's root, either with make or in the form
``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
tools/lef_write.tcl CELL GDS SCHEMATIC LEF OPTIONS``. The fixes of 17.1 and 17.3 are in
commit aab4215, and that of 17.2 is in commit ea5b762.

17.1 Cell test read as a boolean
--------------------------------

The first run of the script on rbank_core (build/gds/rbank_core.gds, spice/rbank.spice and
the options of the Makefile) stopped with ``expected boolean value but got
"rbank_core"``, because Magic's ``cellname list exists`` returns the cell's name, or 0 for a
missing cell. The script now compares the answer with 0.

17.2 Tcl errors ignored by Magic
--------------------------------

A run with a schematic path that did not exist printed ``Error parsing
"tools/lef_write.tcl": couldn't open ...`` and ended with exit status 0, because Magic prints
an error in a script loaded from its command line and goes on. The open stood outside the
script's only ``catch``. The whole script now runs inside one ``catch`` that ends Magic with
status 1. Runs with a missing schematic, a schematic without the cell, a port missing from
either side, an unknown option, a pin role on a net that is no port, a missing GDS and a GDS
without the cell each end with status 1 and a message, and no LEF is written.

17.3 Block without a GDS passed over
------------------------------------

The first rule was a pattern rule, ``build/lef/%.lef: build/gds/%.gds``, with the schematic
added by a line of its own for each block. In a tree without build/gds/cap_core.gds,
``make -n lef`` printed ``Nothing to be done for 'lef'`` with exit status 0, because the
pattern did not apply and the schematic's line counted as a rule without a recipe. The rule
is now a static pattern rule over the listed blocks, and the same command stops with
``No rule to make target 'build/gds/cap_core.gds'`` (exit status 2).

18. Drawn op-amp
================

layout/opamp_fd.py draws opamp_fd in eight rows over met2 channels, each transistor row in
its own tap ring, with the four MIMs above the top channel. The first draft (commit
dc875ec) placed the rows from the bottom as the second-stage sinks, the input pair with the
tail and the bias diode, the CMFB's error pair with its tail, the small power-down and
start-up nfets and pfets, the first-stage loads with the CMFB diodes, the second-stage
sources and the resistors, and ran every net of more than one channel up met3 trunks at the
left side. Section 18.4 gives the order that replaced it. The checks below, up to section
18.4, were run on that draft with ``make build/gds/opamp_fd.gds`` followed by ``signoff
extract signoff/opamp_fd.toml opamp_fd`` or ``signoff run signoff/opamp_fd.toml --only
drc,lvs,pex -v``.

On that draft the op-amp's own loop bench (``signoff sim signoff/opamp_fd.toml loop
--corner tt --samples 0 -j 1``, Magic's netlist, the other blocks as schematics) read a
differential phase margin (pm_dm_deg) of 61.52 deg and a common-mode one (pm_cm_deg) of
60.49 deg at tt. With every block as its schematic the same bench reads 68.98 and 63.24 deg
(``--schematic``), so the draft's wiring cost about 7 deg, as section 18.4 finds in the
macro's bench.

The fault tests/faults/opamp_input_finger_swapped.patch, applied to a copy of the tree and
followed by ``make build/gds/opamp_fd.gds`` and ``signoff run signoff/opamp_fd.toml --only
lvs``, fails LVS with xm1p at W=110 and xm1m at W=130 against 120 um each.

18.1 Gate stubs across source stubs
-----------------------------------

The first match of the first draft (``signoff extract signoff/opamp_fd.toml opamp_fd``)
stopped with ``the ports ib and vss are shorted (that net is the substrate's)``. The channel
above the sinks holds two nets with stubs from both sides, ib (the sinks' gates below, the
bias diode's drain above) and vss (the dummies' gates below, the tail's sources above). In
the order first taken, ib's gate stubs rose past vss's track to their own, and met the
tail's source stubs coming down at the same x. The script now tries every order of such
middle tracks and takes one where no gate stub passes a source or drain stub of another net,
and it stops with an error if two stubs of different nets still meet.

18.2 Top-plate leads and stubs of one net
-----------------------------------------

The first DRC run failed in two places. KLayout's capm.2b_a, capm.11 and m3.3cd and Magic's
capm.11 and met3.3d flagged every MIM's top-plate lead, whose met3 landing pad for the via3
sat 0.35 um below the bottom plate. The pad now sits 1.45 um clear of the capm (capm.11 asks
1.34 um in Magic). KLayout's m1.2, via.2 and via.1a_b and Magic's met1.2 and via spacing
flagged stubs of one net that came down to one track 0.005 to 0.3 um apart, such as a dummy
gate rising from one row and a dummy source falling from the next. Their vias overlapped
and their met1 left notches. Stubs of one net within the met1 spacing are now filled between
and share one via.

18.3 Dummies left floating
--------------------------

The next LVS run failed with ``nfet_01v8_lvt: 6 in the layout, 4 in the schematic`` and
``port vss lacks 1 nfet_01v8 source/drain``. The shared via of 18.2 was omitted for any stub
within 0.45 um of another via on its track, but the met1 fill was drawn only below 0.40 um,
so a few dummy sources were left floating and those dummies were kept as devices. A via is
now shared only below 0.32 um, the via spacing, where the fill is always drawn. The same
debugging showed the pfet dummies with gate, source and drain on vss inside the vdd n-well,
which no check refuses. They are tied to vdd instead.

18.4 Wiring on the first-stage nodes
------------------------------------

Once the macro's benches simulated the op-amp's extraction (``make fringe``), the loop bench
(``signoff sim signoff/orchid_tune.toml loop --corner C --samples 0 -j 1``) read a
differential phase margin (pm_dm_deg, the worst of codes 0, 32 and 63) of 56.63 deg at tt
and 53.51 deg at fast, against 63.26 deg with the op-amp's schematic, so pm_filter (at
least 55 deg) failed at fast. Runs of the same bench at tt on edited copies of
build/fringe/tt/opamp_fd_extracted.spice split the loss as the table shows.

==============================================  =============
Capacitors of the extraction                    pm_dm (deg)
==============================================  =============
all kept                                        56.63
every wiring capacitor removed                  62.96
every capacitor on n1p or n1m removed           62.56
n1p to n1m (30.8 fF) removed                    59.04
n1p to n1m moved to ground                      57.79
n1p and n1m to vdd and vss removed              57.83
n1p and n1m to the tail removed                 57.27
==============================================  =============

The first-stage nodes n1p and n1m carried 106.4 and 102.2 fF of wiring, 30.8 fF of it
between them, so each side saw 137.2 fF in differential mode. Through the 1.6 kohm nulling
resistor this makes a pole near the loop's unity-gain frequency (140 to 200 MHz). The two
nets reached five channels, because the rows that touch them were spread over the height of
the block. They ran up adjacent met3 trunks at the left side over about 100 um, and in two
channels their met2 tracks lay 0.18 um apart over about 45 um and on to the trunks.

The floorplan now keeps those rows together. From the bottom the rows are the sinks, the
error pair with its tail, the power-down and start-up nfets and pfets, the input pair with
its tail, the bias diode and xskp/xskm, the first-stage loads with the CMFB diodes and
xs1p/xs1m, the second-stage sources and the resistors. The nulling resistors stand at the
two ends of the resistor row, so n1p and n1m reach only the channels below the input pair,
below the loads and below the resistors. A met3 link dropped from each nulling resistor's
head joins them (n1p at the left, n1m at the right), and neither net has a trunk. Further
changes in layout/opamp_fd.py are listed below.

- In every channel a quiet net (the tail below the input pair, vdd elsewhere) runs between
  n1p and n1m, and an empty track lies on either side of each.
- The n1 tracks take the slots nearest the row that they come from, and each channel is
  exactly as tall as its track order needs.
- In the input pair's and the loads' islands the source and drain columns carry met1 only
  over their bottom 0.6 um, so no drain meets a met1 column along the gates.
- Neighbouring second-stage gates of one net share a met1 bar and a single stub, 9 stubs
  for n1p and 8 for n1m in place of 32 each.
- The input pair's sources join in an li strap below the diffusion. A source between two
  drains of one net keeps no met1, and a met1 bar across it takes both drains to one stub,
  7 stubs for n1p and 6 for n1m in place of 12 each.

The matching is unchanged (common centroid, interdigitation, dummies, tap rings and the
mirrored resistors and capacitors). The block is 90.5 by 141.1 um. DRC (KLayout and Magic),
LVS, pex and the LEF check pass (``make build/gds/opamp_fd.gds build/lef/opamp_fd.lef`` and
``signoff run signoff/opamp_fd.toml --only drc,lvs,pex,lef -v``). Magic extracts 893.7 fF of
wiring in all. The table gives the first-stage wiring of each step, summed by partner net
from build/extracted/opamp_fd.spice, and the loop bench after ``make fringe``.

===============================  =============  ========  ========  =========  ===========  =========
Step                             n1p, n1m       n1p-n1m   DM load   pm_dm tt   pm_dm fast   pm_cm tt
                                 (fF)           (fF)      (fF)      (deg)      (deg)        (deg)
===============================  =============  ========  ========  =========  ===========  =========
previous floorplan               106.4, 102.2   30.8      137.2     56.63      53.51
rows together, links, spacing    69.1, 67.1     7.5       76.6      58.91      55.84        58.76
short drain met1                 59.8, 58.6     7.5       67.3      59.35      56.29        58.74
shared gate stubs                56.6, 53.2     4.0       60.6      59.70      56.65        58.76
exact channels, tail between     53.3, 52.1     4.0       57.3      59.79      56.75        58.91
pair sources strapped            50.7, 50.0     3.8       54.5      59.89      56.85        58.88
===============================  =============  ========  ========  =========  ===========  =========

With the last layout pm_cm_deg is 58.24 deg at fast. pm_filter is now met at both corners.
The same bench on edited copies of the last extraction, with every capacitor on n1p or n1m
removed, reads 62.54 deg at tt and 59.60 deg at fast, so the remaining 54.5 fF still costs
2.7 deg at tt and 2.8 deg at fast. Most of it lies inside the rows. Magic's extraction of the
second-stage sources' row alone gives each gate net about 7 fF to the sources and drains,
3.7 fF to the n-well and 1.4 fF to the neighbouring gates. The input pair's row alone,
before its sources were strapped, gave each drain net 5.0 fF to the tail and 3.0 fF to the
gates and the ring. Only tt and fast were run.

The fault tests/faults/opamp_input_finger_swapped.patch, applied to a copy of the tree and
followed by ``make build/gds/opamp_fd.gds`` and ``signoff run signoff/opamp_fd.toml --only
lvs``, still fails LVS with xm1p at W=110 and xm1m at W=130. In the same way
tests/faults/opamp_sink_width.patch passes LVS with the sinks at 3 fingers a side.

19. Benches on the drawn op-amp
===============================

19.1 Loops broken inside the op-amp
-----------------------------------

The loop and model benches broke the filter and CMFB loops at the second-stage outputs by
placing opamp_core and opamp_cmfb as two instances, with a Tian probe between the
amplifier's outputs and the nodes that the filter and the CMFB's sense resistors load. A
drawn op-amp is one flat cell, in which the output node holds the second stage, the Miller
capacitor and the CMFB's sense resistors together, so neither loop could be broken on its
extraction. The CMFB now senses the outputs through two pins of its own, vsp and vsm, which
the lpf joins to vop and vom. Both benches place one opamp_fd with its outputs on the probe's
amplifier side and vsp, vsm on the load side. On the schematic the loop bench read the same
figures before and after the change, 63.26 and 61.15 deg at tt (``signoff sim
signoff/orchid_tune.toml loop --corner tt`` on commit 0706816).

19.2 Fingers as devices
-----------------------

Magic extracts each of the op-amp's 261 fingers as a device of its own, against 33 devices
in the schematic. With that netlist the tune bench took 235 s at tt, against 147 s with the
op-amp's schematic in a run started at the same time (``signoff sim signoff/orchid_tune.toml
tune --corner tt --at pulse=0``). The macro's configuration now takes the op-amp's
extraction through tools/core_netlist.py, as it takes the resistor core's, which merges
parallel fingers and adds the poly's perimeter capacitance of its resistors. It also leaves
out a dummy whose four terminals share one net, since no charge can move in it. The tune
bench then took 130 s and read the same cutoff to 0.002 %. On the first draft the loop
bench read the same phase margins on Magic's own netlist and on the merged one (56.63 deg
at tt).

19.3 Nulling resistor on the extracted op-amp
---------------------------------------------

Before the floorplan of section 18.4, the value of the nulling resistor was tried as a
circuit fix for the phase margin lost on the first-stage nodes, by changing its length in
copies of the extraction. 1.0, 1.2, 2.0 and 2.5 kohm (l of 4.0, 5.0, 8.5 and 10.5 um) read
52.31, 54.49, 56.74 and 54.44 deg at tt, against 56.63 deg at 1.6 kohm, and 1.0 and 1.2 kohm
read 49.65 and 51.65 deg at fast against 53.51 deg (``signoff sim signoff/orchid_tune.toml
loop``). The schematic's 1.6 kohm stays, since the resistor and the first-stage capacitance
form a pole near the loop's unity-gain frequency and a larger resistor lowers it.

19.4 Sink-width fault on the schematic alone
--------------------------------------------

The fault tests/faults/opamp_sink_width.patch narrowed the second-stage sinks in the
schematic alone. Once the benches simulate the op-amp's extraction, such a patch no longer
reaches them. It now narrows the sinks in the layout script too, so LVS still matches, and
the fault builds with ``make layout fringe``. On a patched copy of the first draft's tree the
loop bench read 25.13 deg at tt (``signoff sim signoff/orchid_tune.toml loop --corner tt``).

19.5 Row on cells without a layout
----------------------------------

The first configuration of the op-amp listed the bias block, the capacitor array and the
banks as cells with no layout beside opamp_fd, so that the macro's loop bench found them.
``signoff run signoff/opamp_fd.toml`` then failed pm_filter_extracted with ``bias, cap_core,
rbank_core has no layout yet; met on the schematic``, since a row is signed off only on
extracted netlists. The configuration now lists opamp_fd alone, and its bench,
benches/opamp_loop.sp, includes the three schematics itself ahead of the macro's loop
bench. The row then read 64.97 deg at tt (``signoff sim signoff/opamp_fd.toml loop
--corner tt``) and held at every corner, at 61.69 deg at fast (``signoff run
signoff/opamp_fd.toml``, SIGNOFF PASS).

19.6 Configurations side by side
--------------------------------

With the op-amp's configuration added, ``.ci/run`` on a clean clone took 1863 s (commit
b59e447), against 1530 s before, with the four configurations run one after another. Run
side by side (commit 2863a97) it took 1965 s, since the macro's benches already keep every
core busy and its spec stage grew from 1514 s to 1739 s. The three drawn blocks'
configurations now run side by side, and the macro's after them. That run (commit 7eeac58)
took 1968 s, with the macro's spec stage at 1634 s against 1514 s for the same benches on
commit b59e447, so the time varies by about two minutes from run to run and stays above
30 minutes. In the same hour the tune bench alone took 173 s at tt with the op-amp
extracted and 178 s with its schematic, three runs started together (``signoff sim
signoff/orchid_tune.toml tune --corner tt --at pulse=0``), so the extraction itself does not
slow the macro's benches.
