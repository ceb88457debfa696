# Kadrail

Kadrail is a hybrid switching supply modulator for the power amplifier of a burst-mode polar
transmitter, built on IHP SG13G2 with sg13_hv MOS devices and rppd resistors. A wideband
two-quadrant linear amplifier sets vout = 3 x vin (0.3 to 2.4 V into a 25 Ohm PA), and a hysteretic
class-D stage supplies the bulk of the load current through an off-chip 2.2 uH inductor. The
comparator watches an N:1 replica of the amplifier's output current, so the amplifier carries only
the ripple. A wake-up sequencer brings up the bias, then the amplifier, then the class-D stage, and
shuts them down in reverse order. While the class-D stage is off, a switch of about 400 Ohm from lx
to vout damps the coil, which would otherwise ring with the capacitance of the floating lx near
28 MHz.

```
                 1.2 V domain        |  vdd domain (3.0 to 3.6 V)
                                     |
 en, clk, rst_n  +--------+ en_bias  |  +-----------+       +---------+
 --------------->| kr_seq |-en_amp---+->| kr_lshift |--en-->| kr_bias |--ibias, vref--> blocks
                 |  (SV)  |-en_classd|  |    x3     |       +---------+
                 +--------+          |  +-----------+
                                     |       | en
 vin (1 kOhm) -----------------------+--> +--------+  gates  +----------+  isense  +---------+
                                     |    | kr_amp |-------->| kr_sense |-------->| kr_comp |
                                     |    +--------+         +----------+         +---------+
                                     |        | out                                    | pwm
                                     |        v                                        v
                                     |      vout <---- 2.2 uH, Q 20 ---- lx <---- +-----------+
                                     |        |                                   | kr_classd |
                                     |      25 Ohm PA                             +-----------+
```

## Results

Every figure below comes from the whole `signoff run signoff/kadrail.toml` that `.ci/run` made on
a clean clone of commit db0070c with an empty HOME (its table is
`build/signoff/kadrail/spec/values.csv` after `make test`). The column "netlist" says what each
row simulates. "extracted" means that kr_amp runs as its drawn layout's extraction (the project's
merged netlist, capacitance only) and the other blocks as their schematics; "schematic" means that
the row's bench holds no kr_amp. Every whole-circuit row is extracted. The run ended in SIGNOFF
FAIL only because its pending list did not yet name the rows that the extracted amplifier misses.
The list was then brought up to that run: its keys were compared with the failing items of the
run's report, and each failing item now has its row and no row lacks a failing item. kr_amp's own configuration gave SIGNOFF PASS in a separate `signoff run` of
the same circuit.

| row | limit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| efficiency, 100 kHz sine 0.5 to 2.3 V | at least 55% | extracted | 66.7% | 69.7% | 68.5% | 63.2% |
| tracking error over that period | at most 50 mV rms | extracted | 13.3 mV | 14.4 mV | 20.3 mV | 12.6 mV |
| burst tracking error (sequencer in d_cosim) | at most 50 mV rms | extracted | 22.5 mV | | | |
| ripple at 1.5 V | at most 40 mV rms | extracted | 10.4 mV | 11.1 mV | 16.6 mV | 10.3 mV |
| ripple over 10 mismatch samples | at most 40 mV rms | extracted | 9.8 to 11.1 mV | | | |
| output impedance at 1 MHz, 0.5 / 1.5 / 2.3 V | at most 2 Ohm | extracted | 0.035 / 0.023 / 0.023 | 0.034 / 0.023 / no value | 0.041 / 0.020 / no value | 0.036 / 0.023 / 0.024 |
| output impedance at 5 MHz, 0.5 / 1.5 / 2.3 V | at most 4 Ohm | extracted | 0.13 / 0.07 / 0.07 | 0.12 / 0.08 / no value | 0.19 / 0.15 / no value | 0.13 / 0.07 / 0.06 |
| phase margin, 0.5 / 1.5 / 2.3 V | at least 45 deg | extracted | 86.0 / 87.0 / 85.8 | 88.4 / 88.6 / 84.7 | 87.3 / 87.6 / no value | 84.8 / 85.1 / 84.6 |
| tracking bandwidth at 1.5 V | at least 3 MHz | extracted | 17.3 MHz | 15.4 MHz | 12.9 MHz | 19.6 MHz |
| amplifier alone holds 1.5 V into 25 Ohm | at most 2% | extracted | 0.034% | 0.068% | 0.070% | 0.010% |
| the same over 10 mismatch samples | at most 2% | extracted | 0.80% worst | | | |
| wake-up to within 2% of 1.5 V | at most 5 us | extracted | 1.47 us | fails | no value | no value |
| first class-D edge after the amplifier holds | at least 0 us | extracted | 1.90 us | 1.72 us | 1.63 us | 1.91 us |
| power-down current, both supplies, after a run | at most 5 uA at ff_hot | extracted | 0.62 uA | 0.46 uA | 0.52 uA | 1.76 uA |
| summed current of the six output devices, en low | at most 1 uA | extracted | 0.0005 uA | 0.000001 uA | 0.009 uA | 0.10 uA |
| bias start-up | at most 1 us | schematic | 0.18 us | 0.21 us | 0.26 us | 0.16 us |
| quiescent current, class-D off, no load | at most 8 mA | extracted | 5.70 mA | | | |
| sequencer bench failures and unknown outputs | 0 | RTL | 0 and 0 | | | |
| sequencer slack at the slow and fast Liberty corners | at least 0 ns | flow | 0.46 and 0.16 ns | | | |
| sequencer routing and DRC violations (density included) | 0 | flow | 0 | | | |

The efficiency stretch goal of 65% is met at tt. At 2.3 V at both ss corners the drawn first cut
parks its output near 1 V when the bench's sink ramps to the full load, because its NMOS loop
cannot carry 92 mA past the hand-over near 1.3 V, so those impedance and margin points give no
value. Wake-up fails at ss_cold, ss_hot and ff_hot, because the ripple peak (30.0, 46.7 and 30.8 mV)
reaches or leaves the 30 mV band every cycle there (ripple_peak below). The model rows wait for the model.

Project rows of the reviews (same run):

| row | limit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| en_bias to en_amp, en_amp to en_classd | 0.9 to 1.1, 1.9 to 2.1 us | extracted | 1.000, 2.000 | 1.000, 2.000 | 1.000, 2.000 | 1.000, 2.000 |
| die vdd, pvdd peak in the first microsecond | at most 3.96 V | extracted | 3.308, 3.332 | 3.003, 3.028 | 3.004, 3.023 | 3.610, 3.634 |
| lx lowest, eff / ripple | at least -1 V | extracted | -0.62 / -0.57 | -0.63 / -0.58 | -0.60 / -0.54 | -0.59 / -0.54 |
| lx highest above vdd, eff / ripple | at most 1 V | extracted | -0.01 / -0.04 | -0.01 / -0.04 | -0.02 / -0.05 | -0.01 / -0.03 |
| ripple peak at the 25 Ohm node | at most 24 mV | extracted | 28.2 mV | 30.0 mV | 46.7 mV | 30.8 mV |
| peak tracking error, loop delay taken out | at most 45 mV | extracted | 281 mV | 345 mV | 361 mV | 143 mV |
| power-down current at every corner | at most 5 uA | extracted | 0.62 uA | 0.46 uA | 0.52 uA | 1.76 uA |
| MPH and MNL gate drive 100 ns after en falls, clock stopped | at most 0.1 V | extracted | 0.002, 0.0002 | 0.0002, 0.0003 | 0.006, 0.0005 | 0.001, 0.001 |
| sensed ratio error (10 mismatch samples at tt) | at most 10% | schematic | 2.3% (4.1%) | 3.1% | 3.5% | 1.7% |
| bias regulator phase margin | at least 45 deg | schematic | 74.7 | 75.7 | 76.7 | 73.4 |
| comparator trips, rising and falling (10 samples at tt) | 315 to 385, 90 to 110 uA | schematic | 360, 95.6 (346 to 370, 91.2 to 97.6) | 358, 95.9 | 363, 95.5 | 362, 95.5 |
| output impedance at 5 MHz at 1.2 V | at most 4 Ohm | extracted | 0.09 | 0.11 | 0.22 | 0.09 |
| phase margin at 1.2 V | at least 45 deg | extracted | 86.8 | 88.4 | 87.5 | 84.8 |
| output impedance at 5 MHz, -20 / 0 / +20 mA | at most 4 Ohm | extracted | 0.087 to 0.74 Ohm over 35 points; no value at ss_cold, 2.3 V, +20 mA | | | |
| phase margin, -20 / 0 / +20 mA | at least 45 deg | extracted | 84.5 to 88.7 deg over 35 points; no value at ss_cold, 2.3 V, +20 mA | | | |
| ringing left after +-20 mA load steps at 1.2 V | at most 5 mV | extracted | 0 mV | 0 mV | 0.01 mV | 0 mV |
| local-loop phase margin, -40 mA to the load current | at least 45 deg | extracted | no value | no value | no value | 0.03 deg |
| hand-over glitch (10 samples at tt) | at most 30 mV | extracted | 461 mV (444 to 476) | 591 mV | 603 mV | 403 mV |
| SW1 opens, rising (10 samples) | 1.25 to 1.35 V | extracted | 1.309 V (1.259 to 1.363) | 1.132 V | 1.065 V | 1.291 V |
| SW2 opens, falling (10 samples) | 1.05 to 1.15 V | extracted | 1.083 V (1.041 to 1.105) | 1.106 V | 1.101 V | 1.068 V |
| SW1 closes above, SW2 closes below 1.2 V (10 samples) | at least, at most 1.2 V | extracted | 1.242, 1.201 (1.193 to 1.295, 1.156 to 1.222) | 1.266, 1.224 | 1.266, 1.217 | 1.227, 1.175 |
| MPCS and MNCS on at once during the hand-over (10 samples) | at most 4 mA | extracted | 15.9 mA (15.1 to 16.7) | 18.2 mA | 13.7 mA | 12.6 mA |
| MPCS, MNCS idle at 1.2 V (10 samples) | 1 to 4 mA | extracted | 0.002, 0.049 mA | 0.0001, 0.041 mA | 0.008, 0.025 mA | 0.033, 0.079 mA |

The local-loop testbench gives no value at tt, ss_cold and ss_hot because the first-cut amplifier
does not hold 1.2 V while sinking 40 mA (1.23 V at tt). The hand-over threshold rows read vout at
each switch's mid-swing, inside the hand-over glitch, which on the extracted amplifier is already
under way there; the dividers themselves trip inside their bands (see `signoff/pending`). Every
amplifier row missed here stands in `signoff/pending` with the attempts made on it.

Design figures printed by the same run: the switching frequency at 1.5 V is 7.4 to 8.3 MHz, the
die ground swings 3.9 to 6.8 mV and pgnd 44 to 63 mV at 1.5 V, the amplifier's mean current over
the 100 kHz sine is -1.6 to +1.3 mA, and vddd carries 0.37 to 1.41 uA of the power-down current.

## Running it

On a fresh machine with the kit in `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make burst` | the main job: builds the sequencer and runs the whole burst (enable, wake-up, envelope, shutdown) at the typical corner, printing the tracking error and the efficiency |
| `make test` | what CI runs: makes `build/venv` with pytest if it is missing, runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | CI's entry: installs the Debian packages that `make test` needs (make, python3-venv), checks the machine tools, then runs `make test` |
| `make layout` | draws kr_amp into `build/gds/kr_amp.gds` with KLayout and the kit's PCells |
| `make extract` | extracts the drawn kr_amp with Magic into `build/extracted_own/kr_amp.spice`, one device for each schematic device |
| `scripts/ngrun DECK CORNER` | one block testbench from `benches/blocks/` at one corner, in a run folder of its own; it fails on a simulator error or when the deck prints no figure |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
judges every bench against the locked limits in `signoff/kadrail.limits.toml` and the project's own
rows in `signoff/kadrail.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. The
project also needs ngspice with the XSPICE d_cosim model, Icarus Verilog, Yosys with read_slang,
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, Magic and Netgen (for the drawn amplifier's
checks) and Python 3 with its venv module. `make test` installs pytest from PyPI into
`build/venv` on its first run.

## Bench conditions

Every whole-circuit bench feeds the die through `board_package` in `benches/board.spice`: two bond
wires of 1 nH and 50 mOhm on vdd, gnd, lx and vout and on the class-D stage's own pvdd and pgnd
(joined to vdd and ground on the board only), one on vddd, vin, en, clk and rst_n, and 1 pF of
pad capacitance on each signal pin. Every block names its ground port vss, because ngspice takes a
node named gnd as its ground even inside a subcircuit, and the benches tie vss to the die ground,
so the core's return current passes the ground bond wires. A 500 Ohm resistor across each bond wire stands for its losses
at a few GHz. The 25 Ohm load, the inductor with its 0.5 pF winding capacitance and 3 pF on each
pin, and the 1 kOhm envelope source sit on the board side. Enables that kr_seq drives on the die
are driven through 2 kOhm with 0.2 ns edges. Each switching bench ramps the supplies from zero over
100 ns and starts its record after a pre-roll, with pwm low and the coil at 0 A at the start.

Figures that need more than one ngspice measure are computed by `scripts/measure.py`, run by the
sign-off command after each run on the waveforms that the run wrote in its own folder. It fails
the run on a missing or garbled waveform, and on a small-signal record whose output is more than
2% from its set point or carries more than 2 mV rms outside its tones. It leaves out a wake-up
figure that does not stay in the band to the end of a record long enough to judge it, and a
power-down current that still moves between two windows, so that their rows fail.

The schematics carry estimated wire loads, each marked "estimate" beside the capacitor:

| cell | nets | estimate |
|---|---|---|
| kr_classd | pwm, gate_high, gate_low, lx, vout | 50 fF, 0.3 pF, 0.2 pF, 1 pF, 0.1 pF |
| kr_sense | isense | 50 fF |
| kr_bias | ib_amp, ib_ampp, ib_sense, ib_comp, vref | 100, 100, 80, 80, 100 fF |
| kr_lshift | out, outb | 0.1 pF each |

kr_amp is drawn and carries none, because every bench simulates its extraction with the wiring
capacitance of its layout. kr_comp's only long net (pwm) is counted in kr_classd.

## Layout of kr_amp

`layout/kr_amp.py` draws kr_amp with klayout.db and the kit's PCells. It reads each device's size
and nets from `spice/kr_amp.spice` and places it from a table keyed by instance name, and it stops
on a device that has no place or a table entry that the schematic lacks. The devices sit in rows:
MPCS, MNCS, MNSF and MPSF are arrays of one 10-finger unit inside guard rings, the input pair is
split ABBA BAAB for a common centroid, and the gain resistors are interdigitated with the two dummies. Each
PMOS group with its own bulk (vdd, tail, g_nsf, out, c1t, c2t) has an n-well of its own, and every
NMOS bulk is the one substrate ground. Sources and drains are strapped in Metal1, each terminal
drops on Metal2 to its net's own Metal3 track under the row, and Metal4 trunks join the rows.
Every port is labelled on Metal4. The cell holds 112 devices in 210.8 by 542.5 um.

![kr_amp layout](doc/kr_amp_layout.png)

The picture is made from the GDS by `layout/kr_amp_png.py` (`make layout-picture`).

Magic extracts every finger as a transistor of its own (788 against 112), which made the
whole-circuit runs four times as long and renumbered the devices that the quiescent and
power-down testbenches probe. `scripts/extract_kr_amp.py` (`make extract`, part of `make build`)
runs Magic on the GDS with capacitance to substrate and between wires, merges the fingers back
into the schematic's devices by their nets, under the schematic's names, and keeps the parasitic
capacitors. It stops on a device it can't match one to one or whose size is off by more than 1%.
Both configurations simulate kr_amp from this netlist (its layout key in `signoff/kadrail.toml`
and `signoff/kr_amp.toml`), and signoff's LVS and capacitance checks judge it against the schematic
and against Magic's own extraction.

`signoff/kr_amp.toml` judges the drawn amplifier alone: zero DRC errors in the kit's KLayout
deck, an LVS match of 112 devices and 17 ports, and the output impedance of the extracted netlist
at 5 MHz by injected current (`benches/blocks/kr_amp_zout.spice`, closed loop on its own gain
resistors, DC load on a ramped bench sink). From the CI run of commit 3c3576d, which ended in
SIGNOFF PASS for kr_amp (the project's extraction, capacitance only):

| vset | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.5 V | 0.115 Ohm | 0.105 Ohm | 0.161 Ohm | 0.125 Ohm |
| 1.5 V | 0.090 Ohm | 0.090 Ohm | 0.153 Ohm | 0.097 Ohm |
| 2.3 V | 0.090 Ohm | 0.123 Ohm | 0.259 Ohm | 0.088 Ohm |

The limit is 4 Ohm.

Two planted faults check the checks, each a patch in `tests/faults/` that the sign-off command
applies to a copy: `amp_well_margin` draws each PMOS group's n-well 0.4 um around its tie, which
the DRC check must refuse, and `sense_replica_half` draws MPCS's replica in kr_sense with one
finger instead of two, which the sense_ratio row must refuse (sensed ratio 198 at tt). The CI run
of commit 3c3576d caught both.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block (kr_bias, kr_amp, kr_sense, kr_comp, kr_classd, kr_lshift), the analog top kr_core with the on-die decoupling, and the top kadrail with the sequencer in d_cosim |
| `rtl/` | the wake-up sequencer kr_seq and its clock gate |
| `benches/` | one ngspice deck a sign-off bench, the board and package model, and block testbenches in `benches/blocks/` (six of which carry rows) |
| `layout/` | the kr_amp layout script and the generator of its picture |
| `flow/kr_seq/` | the sequencer's settings for the kit's OpenROAD flow |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `scripts/` | the measurement code, the local-loop testbench runner, the kr_amp extraction, the flow script, the netlist writer for the power-down bench, and the block testbench runner |
| `tests/` | pytest tests of the measurement code and the flow scripts, the RTL testbench, the inputs they use in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the log of design failures and the layout picture |

## Run time

CPU minutes of each bench in the CI run of commit db0070c (one ngspice thread a run, eight runs at
a time on 8 cores), taken from each run folder's first and last file times. The whole-circuit
configuration took 87 minutes of wall time and 684 CPU minutes, and kr_amp's own configuration
about 2 more minutes. That is under the 120 minutes that CI may take on this machine but far over
the 30-minute aim, so `signoff/pending` lists it as runtime_budget. Against the schematic run of
commit 3c3576d (43.1 minutes, 334 CPU minutes) two things cost the time. The die ground is now a
node of the solution behind its bond wires, and together with the pads it rings near 5 GHz at
every fast edge, which took 28% more steps in the ripple run at tt. The extraction's 1448
capacitors cost about 25% more a step. trtol 28 in ripple, eff and powerdown, the co-simulation
trtol restored in clock_stop, and a wake record that ends 1.7 us after the first class-D edge
took a quarter to two fifths of the steps out of those runs, with every row figure within 0.5%.

| bench | runs | longest run | all runs |
|---|---|---|---|
| eff | 4 | 29.0 | 106.7 |
| pm | 52 | 3.6 | 87.2 |
| ripple | 14 | 6.3 | 73.2 |
| powerdown | 4 | 18.4 | 71.1 |
| amp_handover | 14 | 5.3 | 67.4 |
| burst | 1 | 56.3 | 56.3 |
| wake | 4 | 14.9 | 55.5 |
| zout | 52 | 1.8 | 50.1 |
| clock_stop | 4 | 9.4 | 35.8 |
| amp_idle | 14 | 2.2 | 25.7 |
| hold | 14 | 1.5 | 17.4 |
| comp_trip | 14 | 1.1 | 12.7 |
| amp_local | 4 | 3.1 | 7.9 |
| bw, step, sense_ratio, quiescent, bias_start, bias_loop | 31 | 2.3 | 15.2 |
| seq_sim, seq_flow | 1 each | 2.1 (the flow) | 2.1 |
