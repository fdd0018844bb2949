# orchid_tune

orchid_tune is a hard macro on SKY130 for the front end of a power-management telemetry ADC.
It is a fully differential second-order multiple-feedback (MFB) active-RC lowpass with a
1 MHz Butterworth cutoff, held within 3 % by a switched-resistor tuning loop that runs at
every wake-up. Supply is 1.62 V to 1.98 V and temperature -40 C to 105 C.

Every filter resistor (4.7 kohm at the design centre) is a fixed res_high_po resistor in
parallel with a 6-bit binary bank, and the capacitors are 1 pF MIM units (C2 16 pF, Cx 36 pF).
A replica bank charges a replica capacitor of 148 units from the supply, a resistor-loaded
comparator flags whether it crossed half supply before four reference periods ended, and a
successive-approximation register (tune_ctrl) sets the common code of all seven banks in
seven periods of 625 ns (one reference period of discharge and four of charge each).

```
              +------------------------- rbank_core (drawn) ---------------------------+
 inp/inn ---> | R1p R2p R3p R1n R2n R3n  (6 filter banks)        Rrep (replica bank)   |
              +------|---------|----------------------------------------|-------------+
                     | X, vg   |                                        | vrep
              +------v---------v----------- cap_core (drawn) -----------v-------------+
              | C2p C2n (vg to out), Cx (X+ to X-)        Crep (vrep to vssa)          |
              +------^---------^----------------------------------------|-------------+
                     | vg, out |                                        | vrep
              +------+---------+-----+                       +----------v-----------+
              | lpf: opamp_fd + CMFB |--> outp/outn          | replica: Mdis,       |
              | (drawn)              |                       | vdd/2 divider        |
              +----------^-----------+                       +----------|-----------+
                         | iop                                          | vrep, vhalf
              +----------+-----------+                       +----------v-----------+
 pd -------+->| bias (constant gm,   |--> icmp ------------->| comparator (three    |
           |  | start-up, bias_ok)   |                       | R-loaded stages, inv)|
           |  +----------|-----------+                       +----------|-----------+
           |             | bias_ok                                      | comp
           |  +----------v----------------------------------------------v-----------+
 clk_ref --+->| tune_ctrl.sv: sync, wait, 7-period SAR, discharge, retune, ready    |--> ready
 retune ----->+---------------------------------------------------------|-----------+
                                       code[5:0] (and complements) ----> all 7 banks
```

rbank_core, cap_core and the op-amp opamp_fd are drawn and extracted. The other analog
blocks are simulated as their schematics, and tune_ctrl is synthesised and placed by the
stock flow.

## Results

The tables below are the specification tables that `.ci/run` (`make check`) wrote to
`build/signoff/NAME/spec/table.md` for orchid_tune, rbank_core, cap_core and opamp_fd on a
clean clone of commit 7eeac58 with an empty HOME; the whole run took 33 minutes on 8 cores
(design failures, section 19.6).
Every analog figure comes from transistor-level ngspice runs at the corners tt (1.8 V, 27 C),
slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 105 C, low R and C), with five
mismatch samples at each corner for the cutoff. The benches of the macro simulate the drawn
and extracted rbank_core, cap_core and opamp_fd with the other blocks as schematics (see
below), which the table calls "on the schematic". The model rows compare the real-number
model, fitted to block runs at the corner, with the macro's own tuning on the same netlists
in the same run. The logic rows come from the logic bench in Icarus and the stock OpenROAD
flow. rbank_core, cap_core and opamp_fd each passed DRC, LVS, extraction, their LEF check
and their row in the same run (`SIGNOFF PASS rbank_core`, `SIGNOFF PASS cap_core`,
`SIGNOFF PASS opamp_fd`). Rows that are not met stand in `signoff/pending` with their
reasons, so the macro's configuration ends with `SIGNOFF OPEN`. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the same figures with the operation, the
drift and the open items.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: tuned cutoff error, whole macro | at least -3, at most 3 | -0.2127 | % | tt | -0.2127 | -0.2127 | met on the schematic |
| Main function at every corner: tuned cutoff error, whole macro | at least -3, at most 3 | -0.4665 | % | fast | -0.4665 | -0.2127 | met on the schematic |
| Cutoff within 3% of 1 MHz after tuning, every corner with mismatch | at least -3, at most 3 | 0.5825 | % | slow sample 4 | -0.5065 | 0.5825 | met on the schematic |
| Stretch: cutoff within 1.5% after tuning | at least -1.5, at most 1.5 | 0.5825 | % | slow sample 4 | -0.5065 | 0.5825 | met on the schematic (stretch) |
| Wake-up to ready from an 8 MHz reference | at most 20 | 12.503 | us | slow | 10.627 | 12.503 | met on the schematic |
| THD at 100 kHz, 1.2 Vpp differential output | at most -60 | -83.149 | dBc | slow | -92.844 | -83.149 | met on the schematic |
| Stretch: THD at 100 kHz, 1.2 Vpp differential output | at most -70 | -83.149 | dBc | slow | -92.844 | -83.149 | met on the schematic (stretch) |
| Output noise integrated to 1 MHz, from .noise | at most 150 | 41.299 | uV | tt | 41.299 | 41.299 | met on the schematic |
| Phase margin of the filter loop | at least 55 | 56.852 | deg | fast | 56.852 | 63.286 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 50 | 58.238 | deg | fast | 58.238 | 59.2 | met on the schematic |
| Active power, both supplies | at most 3 | 2.746 | mW | tt | 2.746 | 2.746 | met on the schematic |
| Power-down current of the analog blocks | at most 2 | 0.74979 | uA | fast | 0.74979 | 0.74979 | met on the schematic |
| Bias start-up from a dead state, within the wake-up time | at most 20 | 3.8537 | us | slow | 1.9403 | 3.8537 | met on the schematic |
| Bank conductance span, at least 1.25/0.75 (RC product +-25%) | at least 1.6667 | 1.7133 |  | slow | 1.7133 | 1.7149 | met |
| Largest step of the bank in RC product | at most 1.2 | 1.1348 | % | fast | 1.1332 | 1.1348 | met |
| Model cutoff against transistors at the same corner and code | at least -1, at most 1 | -0.3058 | % | slow | -0.3058 | -0.1188 | met on the schematic |
| Self-checking bench of the tuning logic, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed logic, router violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 97.266 | ns | tt | 97.266 | 97.266 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.1175 | ns | tt | 0.1175 | 0.1175 | met |
| Logic leakage at the fast corner, from Liberty | no limit | 1917.9 | nW | tt | 1917.9 | 1917.9 | measured (stretch) |
| Replica crossing time times lpf cutoff over all 64 codes, peak to peak, -3 dB from DC (DR4) | at most 0.6 | 1.5145 | % | tt | 1.5145 | 1.5145 | missed on the schematic |
| Replica crossing time times lpf cutoff, capacitors scaled to 1 MHz at each code, peak to peak (L7, L8) | at most 0.6 | 0.4246 | % | tt use=1 | 0.4246 | 0.4246 | met on the schematic |
| Tuned cutoff after both supplies ramp over 20 us with pd held low (DR1) | at least -3, at most 3 | -0.4665 | % | fast | -0.4665 | -0.2127 | met on the schematic |
| Tuned cutoff with vddd rising last, and after a dip on vddd alone (R2) | at least -3, at most 3 | -0.2128 | % | tt order=2 | -0.2128 | -0.2127 | met on the schematic |
| Tuned cutoff after both supplies stall at 1.56 V through the tuning and then rise to 1.62 V | at least -3, at most 3 | -0.3573 | % | slow order=3 | -0.3573 | -0.3573 | met on the schematic |
| Tuned cutoff after both supplies ramp over 20 us, vdda at 1.98 V and vddd at 1.62 V (M6) | at least -3, at most 3 | -0.4668 | % | fast vddd=1.62 | -0.4668 | -0.4668 | met on the schematic |
| Falls of ready after a 100 mV, 50 ns dip on vddd once tuned (M6) | at most 0 | 0 |  | fast order=4 vddd=1.62 | 0 | 0 | met on the schematic |
| Code after a 100 mV, 50 ns dip on vddd minus the code before (M6) | at least 0, at most 0 | 0 |  | fast order=4 vddd=1.62 | 0 | 0 | met on the schematic |
| Tuned cutoff after pd is raised for 1 us in the third SAR period, wake-up counted from its fall | at least -3, at most 3 | -0.2128 | % | tt pulse=1 | -0.2128 | -0.2128 | met on the schematic |
| Rises of ready over the run with pd raised for 1 us in the third SAR period: one complete tuning | at least 1, at most 1 | 1 |  | tt pulse=1 | 1 | 1 | met on the schematic |
| Comparator delay on the replica ramp, on the bias block's current, shift from its typical value (DR3) | at least -1.5, at most 1.5 | 0.638 | ns | slow | -0.296 | 0.638 | met on the schematic |
| Comparator delay shift with both supplies at 1.45 V | at least -1.5, at most 1.5 | 1.013 | ns | slow vdd=1.45 vddd=1.45 | 1.013 | 1.013 | met on the schematic |
| Comparator input offset, 3 sigma on both sides of the mean (DR3) | at least -1.5, at most 1.5 | 1.1535 | mV | tt, 3sigma of 30 samples | -0.96571 | 1.1535 | met on the schematic |
| Change of vhalf from the release to the crossing in the first deciding period, after the 4 us settle (DR9) | at most 1 | 0.3074 | mV | slow | 0.0493 | 0.3074 | met on the schematic |
| Change of vhalf over a charge phase with both supplies at 1.45 V | at most 1 | 0.3813 | mV | slow vdd=1.45 vddd=1.45 | 0.3813 | 0.3813 | met on the schematic |
| Power while tuning, both supplies, no limit at slow and fast | no limit | 2.746 | mW | tt | 1.8769 | 4.1036 | measured on the schematic (stretch) |
| Power after ready, both supplies, no limit at slow and fast | no limit | 1.5287 | mW | tt | 0.93786 | 2.4796 | measured on the schematic (stretch) |
| Rising threshold of the vdda monitor, mean plus 3 sigma, vddd at either end (M6) | at most 1.59 | 1.5662 | V | tt v_other=1.98, 3sigma of 30 samples | 1.5064 | 1.5662 | met on the schematic |
| Rising threshold of the vddd monitor, mean plus 3 sigma, vdda at either end (M6) | at most 1.59 | 1.5656 | V | tt v_other=1.98, 3sigma of 30 samples | 1.5172 | 1.5656 | met on the schematic |
| Falling threshold of the vdda monitor, mean minus 3 sigma, vddd at either end (M6) | at least 1.45 | 1.4757 | V | fast v_other=1.98, 3sigma of 30 samples | 1.4757 | 1.5427 | met on the schematic |
| Falling threshold of the vddd monitor, mean minus 3 sigma, vdda at either end (M6) | at least 1.45 | 1.4947 | V | fast v_other=1.62, 3sigma of 30 samples | 1.4947 | 1.5479 | met on the schematic |
| Rising threshold of the vdda monitor, nominal sample, vddd at either end (M6) | at most 1.59 | 1.5339 | V | slow v_other=1.62 | 1.5327 | 1.5339 | met on the schematic |
| Rising threshold of the vddd monitor, nominal sample, vdda at either end (M6) | at most 1.59 | 1.5411 | V | fast v_other=1.98 | 1.5344 | 1.5411 | met on the schematic |
| Falling threshold of the vdda monitor, nominal sample, vddd at either end (M6) | at least 1.45 | 1.5129 | V | slow v_other=1.62 | 1.5129 | 1.519 | met on the schematic |
| Falling threshold of the vddd monitor, nominal sample, vdda at either end (M6) | at least 1.45 | 1.5176 | V | slow v_other=1.62 | 1.5176 | 1.5287 | met on the schematic |
| Falls of bias_ok after a 100 mV, 50 ns dip on vddd at 1.62 V and on vdda (M6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Op-amp output common mode within 50 mV of vdda/2 after pd falls (L1) | at most 3 | 0.48149 | us | slow | 0.10023 | 0.48149 | met on the schematic |
| Model's final code against the transistors' code (R4) | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |

The drawn resistor-bank core on its own:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest step of the drawn and extracted bank in RC product, every code | at most 1.2 | 1.1348 | % | fast | 1.1332 | 1.1348 | met |

The drawn capacitor array on its own:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Replica capacitance over the filter's, drawn and extracted, against the ratio of unit counts | at least -0.3, at most 0.3 | -0.084986 | % | fast | -0.084986 | -0.066878 | met |

The drawn op-amp on its own, in the filter loop with the other blocks as schematics:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the filter loop with the op-amp drawn and extracted | at least 55 | 61.688 | deg | fast | 61.688 | 68.392 | met |

## Ports

The macro has the following ports.

| Port | Dir | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | Logic supply, same range |
| inp, inn | in | Differential input, common mode vdda/2, driven from a low-impedance source. The cutoff figures under Results are the response from the pins. A source resistance adds to the 4.7 kohm input resistor, which raises the cutoff and lowers the gain. |
| outp, outn | out | Differential output, common mode vdda/2, 1.2 Vpp differential full scale, load 200 ohm in series with 2 pF to ground per side (an ADC's sampling network) |
| clk_ref | in | 8 MHz reference clock |
| pd | in | Power-down, active high, asynchronous |
| retune | in | Each rising edge starts one tuning without a power-down |
| ready | out | High once tuning has finished, low in power-down |
| code[5:0] | out | Tuning code |

## Use

Two commands on a fresh machine, from the project's root:

```
make tune     # the whole macro wakes and tunes at typical, nominal sample
make check    # unit tests, the logic test and signoff run on the four configurations in signoff/
```

`make tune` builds what it needs (a Python virtual environment under build/, the logic, the
drawn blocks and their extractions) and ends with one line. On the clean clone of commit
2863a97, after its `.ci/run`, it took 3.5 minutes and printed:

```
code 30, t_ready_us 11.38, fc_error_pct -0.21
```

`make sim BENCH=thd CORNER=slow` runs one bench at one corner, `make track-corners` the
in-use tracking at slow and fast, `make crossings` the crossing cases of
`doc/crossings.rst`, `make drift` the model's warm-up drift and `make sweep` the model over
the RC range into `doc/model_sweep.rst`. The in-use tracking, which CI runs at tt only, read
0.5281 % peak to peak at slow and 0.3588 % at fast against 0.6 % in `signoff sim
signoff/orchid_tune.toml track --corner CORNER --at use=1` on commit 2863a97, with the
op-amp drawn (design failures, section 16.7). On the same commit the loop bench at the seven
crossing cases (`signoff sim crossings/crossings.toml loop --corner CASES`) read both phase
margins above their limits, the least 56.48 deg for the filter loop and 52.63 deg for the
CMFB loop, both at passives_low. `make track-corners` and `make crossings` fail when their
signoff run fails or misses a row, and `make crossings` writes its table first, so it fails
while the crossing cases listed in `signoff/pending` miss their rows.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout,
Python 3 with venv (NumPy, pytest and gdstk 1.0.2 come from PyPI into build/venv), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is a
required tool. Only a `SIGNOFF PASS` verdict is signed off. A `SIGNOFF OPEN` verdict means
that every failing item stands in `signoff/pending` with its reason. `make preflight` runs
tune_ctrl through d_cosim once and stops with a message where that does not work.
`.ci/run` installs what it can from Debian and runs `make check`.

## Netlists that the benches simulate

rbank_core is drawn (`make layout`, layout/rbank_core.py) and signed off on its own by
`signoff/rbank_core.toml`: KLayout's and Magic's DRC, LVS with netgen, its LEF abstract,
and the bank bench on Magic's extraction. Every bench of the macro simulates Magic's
extraction of the core (capacitance only) with three changes from tools/core_netlist.py:
the kit's perimeter capacitance of res_high_po, which neither the kit's simulation model
nor Magic's extraction carries, is added at each corner's res/cap setting; the switch fingers are merged
into one device each, as LVS merges them; and the dummy channels on vrep, whose drain and
source share that net, take their junction areas from their drawn strips, each counted once,
where Magic gives one finger the whole net's area. The capacitor array, cap_core, is
simulated as Magic extracts it (capacitance only), and the caps bench of
`signoff/cap_core.toml` reads the ratio of its replica and filter capacitances on that
extraction. The op-amp, opamp_fd, is simulated as Magic extracts it with the same two
changes as the core (perimeter capacitance of its resistors, fingers merged) and with the
dummies whose four terminals share one net left out. `signoff/opamp_fd.toml` signs it off
on Magic's own extraction, with the loop bench reading the filter loop's phase margin on
it beside the schematics of the other blocks. The other blocks are simulated as their
schematics under spice/, with junction areas and the top level's estimated wire loads
between blocks.

## Layout

The core holds the six filter banks and the replica bank in five mirror-symmetric rows of
res_high_po units (0.35 um by 16.28 um), 333.4 um by 196.0 um (65,347 um2, the cell's
bounding box in the GDS). Each row holds the same units of a section for every bank, in
runs of up to 16 units in the order x1p x1n x2p xrep x2n x3p x3n from the row end inward,
and the same runs mirrored in the other half. Each section's centroid lies on the common
axis, so a linear gradient in x and in y cancels between each filter bank and the replica
bank. The exception is section 5, one unit per bank, whose seven units sit side by side in
the middle of the top row, up to three pitches off the axis. Each row ends in two dummy
units and a substrate tie, and each section's switch (an lvt nfet under a pfet, with
aligned fingers) sits at the end of its row. Ports run up met1 trunks at the left edge,
labelled in the top cell.

![rbank_core](doc/rbank_core_layout.png)

The capacitor array (`make layout`, layout/cap_core.py) holds the 216 units of C2p, C2n, Cx
and Crep in 18 columns by 12 rows at a pitch of 24.21 um, inside a ring of 64 dummy units
with both plates on vssa and a substrate tie ring. It measures 505.3 um by 345.9 um
(174,803 um2). The filter's 68 units fill the middle 8 columns by 10 rows, astride a spine
of eight met3 tracks (vgp outp vss xp xn vss outn vgn) on the vertical axis, and the
replica's 148 units fill the rest. The two vss tracks shield the X nodes from the outputs,
and every other pair of neighbours is a capacitor's own two nets. C2p mirrors C2n and the two orientations of Cx mirror each other across
the axis, and every capacitor's centroid lies on the array's centre, so a linear gradient in
x and in y cancels between Crep and each of C2p, C2n and Cx. Each bottom plate (met3) is on
its capacitor's low-impedance node: C2's on the op-amp outputs, Crep's on vssa, and Cx's on
xp for half its units and on xn for the other half. Every unit carries the same met4 cross
on its top plate, because Magic counts met4 over a bottom plate as capacitance between the
plates, and an identical cross scales every capacitor alike.

![cap_core](doc/cap_core_layout.png)

The op-amp (`make layout`, layout/opamp_fd.py) is drawn in seven rows of transistors and one
row of resistors, each transistor row in its own tap ring, with the Miller and sense MIMs
above. It measures 90.5 um by 141.1 um (12,771 um2). The input pair is six ABBA groups
with dummy fingers at both ends, the CMFB's error pair four SRRS groups, the second-stage
sources eight ABBA groups and the sinks seven ABBA groups and one AB group, and the CMFB's
diodes sit in the middle of the first-stage loads. The nulling resistors stand at the two
ends of the resistor row and the sense and reference resistors are mirrored between them.
The first-stage nodes reach only the three channels next to their rows, with a quiet net
between them, because their wiring capacitance forms a pole with the nulling resistor near
the filter loop's unity-gain frequency. The CMFB senses the outputs through pins of its own
(vsp, vsm), which the lpf joins to the outputs, so that the loop bench breaks both loops at
the outputs of the extraction.

![opamp_fd](doc/opamp_fd_layout.png)

`make lef` writes the LEF abstract of each drawn block (build/lef/CELL.lef) from its GDS
with Magic's `lef write -hide` (tools/lef_write.tcl). Each labelled port becomes a pin on
its drawn pin shape, in the schematic's port order, and every other shape lies under an
obstruction. Pins take the directions and uses below.

| Block | Pins | Direction | Use |
|---|---|---|---|
| rbank_core | c0 to c5, cb0 to cb5 | input | signal |
| opamp_fd | pd | input | signal |
| rbank_core, opamp_fd | vdd | inout | power |
| rbank_core, cap_core, opamp_fd | vss | inout | ground |
| rbank_core, cap_core, opamp_fd | every other port | inout | analog |

The lef check of each block's configuration judges the abstract against the layout.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block, and the top level |
| rtl/ | tune_ctrl and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the bank, replica, comparator and biquad around tune_ctrl |
| flow/ | the stock OpenROAD flow's configuration and constraints for tune_ctrl |
| benches/ | ngspice testbenches, one per bench of the sign-off configurations, and the logic testbench |
| layout/ | one gdstk script per drawn block, named after its schematic |
| tools/ | gm/ID tables, the bank generator, the LEF script for Magic, the core netlist, the cutoff fit, the track figures, the crossings report, the logic, flow and model benches, and the datasheet curves |
| tests/ | unit tests of the measurements, test decks (cases/) and planted faults (faults/) |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/ | the crossing cases, run outside CI |
| doc/ | datasheet and its curves, design review, design failures, crossings, the model's RC sweep and the layout pictures |
