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
seven periods of 1 us.

```
              +------------------------- rbank_core (drawn) ---------------------------+
 inp/inn ---> | R1p R2p R3p R1n R2n R3n  (6 filter banks)        Rrep (replica bank)   |
              +------|---------|----------------------------------------|-------------+
                     |         |                                        |
              +------v---------v-----+                       +----------v-----------+
              | lpf: opamp_fd + CMFB |--> outp/outn          | replica: Crep, Mdis, |
              | C2 x2, Cx (X+ to X-) |                       | vdd/2 divider        |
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

## Results

The table below is the specification table that `signoff run signoff/orchid_tune.toml`
(`make check`) wrote to `build/signoff/orchid_tune/spec/table.md`. Every figure comes from
transistor-level ngspice runs of the schematic at the corners tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 105 C, low R and C), with five mismatch
samples at each corner for the cutoff. No layout is drawn yet, the model, logic and flow
benches are not built yet, and their rows read "not measured". Rows that are not met stand
in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: tuned cutoff error, whole macro | at least -3, at most 3 | 0.4413 | % | tt | 0.4413 | 0.4413 | met on the schematic |
| Main function at every corner: tuned cutoff error, whole macro | at least -3, at most 3 | 1.066 | % | slow | 0.3006 | 1.066 | met on the schematic |
| Cutoff within 3% of 1 MHz after tuning, every corner with mismatch | at least -3, at most 3 | 1.15 | % | slow sample 2 | 0.2158 | 1.15 | met on the schematic |
| Stretch: cutoff within 1.5% after tuning | at least -1.5, at most 1.5 | 1.15 | % | slow sample 2 | 0.2158 | 1.15 | met on the schematic (stretch) |
| Wake-up to ready from an 8 MHz reference | at most 20 | 12.253 | us | slow | 11.752 | 12.253 | met on the schematic |
| THD at 100 kHz, 1.2 Vpp differential output | at most -60 | -99.314 | dBc | slow | -103.07 | -99.314 | met on the schematic |
| Stretch: THD at 100 kHz, 1.2 Vpp differential output | at most -70 | -99.314 | dBc | slow | -103.07 | -99.314 | met on the schematic (stretch) |
| Output noise integrated to 1 MHz, from .noise | at most 150 | 71.588 | uV | tt | 71.588 | 71.588 | met on the schematic |
| Phase margin of the filter loop | at least 55 | 79.104 | deg | fast | 79.104 | 80.124 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 50 | 66 | deg | fast | 66 | 70.052 | met on the schematic |
| Active power, both supplies | at most 3 | 1.9409 | mW | tt | 1.9409 | 1.9409 | met on the schematic |
| Power-down current of the analog blocks | at most 2 | 0.62611 | uA | fast | 0.62611 | 0.62611 | met on the schematic |
| Bias start-up from a dead state, within the wake-up time | at most 20 | 0.80655 | us | slow | 0.35428 | 0.80655 | met on the schematic |
| Bank conductance span, at least 1.25/0.75 (RC product +-25%) | at least 1.6667 | 1.7139 |  | slow | 1.7139 | 1.7149 | met |
| Largest step of the bank in RC product | at most 1.2 | 1.1347 | % | fast | 1.1322 | 1.1347 | met |
| Model cutoff against transistors at the same corner and code | at least -1, at most 1 |  | % |  |  |  | not measured |
| Self-checking bench of the tuning logic, failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Routed logic, router violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic leakage at the fast corner, from Liberty | no limit |  | nW |  |  |  | not measured (stretch) |
| Tuned cutoff after both supplies ramp over 20 us with pd held low (DR1) | at least -3, at most 3 | 1.066 | % | slow | 0.4413 | 1.066 | met on the schematic |
| Tuned cutoff with vddd rising last, and after a dip on vddd alone (R2) | at least -3, at most 3 | 0.4413 | % | tt order=1 | 0.4413 | 0.4413 | met on the schematic |
| Replica crossing time times lpf cutoff over all 64 codes, peak to peak (DR4) | at most 0.6 | 1.1918 | % | tt | 1.1918 | 1.1918 | missed on the schematic |
| Comparator delay on the replica ramp, shift from its typical value (DR3) | at least -1.5, at most 1.5 | 0.821 | ns | fast | -0.505 | 0.821 | met on the schematic |
| Comparator input offset, 3 sigma (DR3) | at most 1.5 | 1.3013 | mV | tt, 3sigma of 30 samples | -1.9688 | 1.3013 | met on the schematic |
| Kickback on vhalf at the comparator's decision (DR9) | at most 1 | 0.8553 | mV | fast | 0.6852 | 0.8553 | met on the schematic |

## Ports

The macro has the following ports.

| Port | Dir | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | Logic supply, same range |
| inp, inn | in | Differential input, common mode vdda/2 |
| outp, outn | out | Differential output, common mode vdda/2, 1.2 Vpp differential full scale, load 200 ohm and 2 pF per side |
| clk_ref | in | 8 MHz reference clock |
| pd | in | Power-down, active high, asynchronous |
| retune | in | Each rising edge starts one tuning without a power-down |
| ready | out | High once tuning has finished, low in power-down |
| code[5:0] | out | Tuning code |

## Use

Two commands on a fresh machine, from the project's root:

```
make tune     # the whole macro wakes and tunes at typical, nominal sample
make check    # unit tests, the logic test and signoff run on both configurations in signoff/
```

`make tune` builds what it needs (a Python virtual environment under build/, the logic, the
drawn core and its extraction) and ends with one line. On a clean clone with an empty HOME it
took 3 minutes and printed:

```
code 29, t_ready_us 12.00, fc_error_pct -0.13
```

`make sim BENCH=thd CORNER=slow` runs one bench at one corner, `make track-corners` the
in-use tracking at slow and fast, and `make crossings` the crossing cases of
`doc/crossings.rst`. The in-use tracking, which CI runs at tt only, read 0.56 % peak to peak
at slow and 0.36 % at fast against 0.6 % in `make track-corners` on commit 5794009.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout,
Python 3 with venv (NumPy, pytest and gdstk 1.0.2 come from PyPI into build/venv), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which is a
required tool. Only a `SIGNOFF PASS` verdict is signed off. A `SIGNOFF OPEN` verdict means
that every failing item stands in `signoff/pending` with its reason. `make preflight` runs
tune_ctrl through d_cosim once and stops with a message where that does not work.
`.ci/run` installs what it can from Debian and runs `make check`.

## Netlists that the benches simulate

rbank_core is drawn (`make layout`, tools/layout_rbank.py) and signed off on its own by
`signoff/rbank_core.toml`: KLayout's and Magic's DRC, LVS with netgen, and the bank bench on
Magic's extraction. Every bench of the macro simulates Magic's extraction of the core
(capacitance only) with two additions from tools/core_netlist.py: the kit's perimeter
capacitance of res_high_po, which neither the kit's simulation model nor Magic's
extraction carries, at each corner's res/cap setting, and the switch fingers merged into one
device each, as LVS merges them. The other blocks are simulated as their schematics under
spice/, with junction areas and the top level's estimated wire loads between blocks.

## Layout

The core holds the six filter banks and the replica bank in five rows of res_high_po units
(0.35 um by 16.28 um). Each row holds the same units of a section for every bank, in the
order x1p x1n x2p xrep x2n x3p x3n from the row end inward and mirrored in the other half,
so a linear gradient in x and in y cancels between each filter bank and the replica bank.
Each row ends in two dummy units and a substrate tie, and each section's switch (an lvt
nfet under a pfet, with aligned fingers) sits at the end of its row. Ports run up met1
trunks at the left edge, labelled in the top cell.

![rbank_core](doc/rbank_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block, and the top level |
| rtl/ | tune_ctrl and its d_cosim wrapper |
| benches/ | ngspice testbenches, one per bench of the sign-off configurations |
| tools/ | gm/ID tables, the bank generator, the layout script, the core netlist, the cutoff fit, the track figures and the crossings report |
| tests/ | unit tests of the measurements, the logic testbench, test decks (cases/) and planted faults (faults/) |
| signoff/ | sign-off configurations, locked limits and the pending list |
| crossings/ | the crossing cases, run outside CI |
| doc/ | design review, design failures, crossings and the layout picture |
