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
