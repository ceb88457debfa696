# Kadrail

Kadrail is a hybrid switching supply modulator for the power amplifier of a burst-mode polar
transmitter, built on IHP SG13G2 with sg13_hv MOS devices and rppd resistors. A wideband
two-quadrant linear amplifier sets vout = 3 x vin (0.3 to 2.4 V into a 25 Ohm PA), and a
hysteretic class-D stage supplies the bulk of the load current through an off-chip 2.2 uH
inductor. The comparator watches an N:1 replica of the amplifier's output current, so the
amplifier carries only the ripple. A wake-up sequencer brings up the bias, then the amplifier,
then the class-D stage, and shuts them down in reverse order. While the class-D stage is off, a switch of
about 400 Ohm from lx to vout damps the coil, which would otherwise ring with the capacitance of
the floating lx near 28 MHz.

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

Every figure below is from the schematic, taken from the whole `signoff run
signoff/kadrail.toml` that `.ci/run` made on a clean clone of commit 3c3576d with an empty HOME
(its table is `build/signoff/kadrail/spec/values.csv` after `make test`). kr_amp is drawn and is
judged extracted in a configuration of its own (see Layout of kr_amp), but the whole-circuit rows
still run on its schematic. The run ended in SIGNOFF OPEN for kadrail, because every failing row
stands in `signoff/pending` with its reason, and in SIGNOFF PASS for kr_amp. Against the run of
commit c82b08d only the comparator and the switching rows moved, for the comparator's replica bias
(for example efficiency at tt 66.59 against 66.78%, tracking error at ff_hot 14.0 against
12.1 mV, quiescent current 5.71 against 5.63 mA, the falling trip 95.5 to 95.9 against 93.5 to
94.4 uA); zout, pm, bw, hold and power-down read the same.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| efficiency, 100 kHz sine 0.5 to 2.3 V | at least 55% | 66.6% | 69.7% | 68.5% | 63.1% |
| tracking error over that period | at most 50 mV rms | 13.5 mV | 14.9 mV | 20.4 mV | 14.0 mV |
| burst tracking error (sequencer in d_cosim) | at most 50 mV rms | 18.4 mV | | | |
| ripple at 1.5 V | at most 40 mV rms | 10.5 mV | 11.5 mV | 16.9 mV | 10.0 mV |
| ripple over 10 mismatch samples | at most 40 mV rms | 9.4 to 11.2 mV | | | |
| output impedance at 1 MHz, 0.5 / 1.5 / 2.3 V | at most 2 Ohm | 0.034 / 0.021 / 0.020 | 0.033 / 0.020 / 0.020 | 0.039 / 0.018 / 0.026 | 0.035 / 0.021 / 0.023 |
| output impedance at 5 MHz, 0.5 / 1.5 / 2.3 V | at most 4 Ohm | 0.14 / 0.07 / 0.07 | 0.13 / 0.08 / 0.12 | 0.20 / 0.15 / 0.30 | 0.13 / 0.07 / 0.06 |
| phase margin, 0.5 / 1.5 / 2.3 V | at least 45 deg | 89.1 / 88.7 / 87.5 | 90.4 / 90.4 / 86.7 | 89.3 / 89.0 / 83.9 | 86.9 / 85.7 / 85.9 |
| tracking bandwidth at 1.5 V | at least 3 MHz | 18.4 MHz | 15.8 MHz | 13.6 MHz | 21.1 MHz |
| amplifier alone holds 1.5 V into 25 Ohm | at most 2% | 0.013% | 0.048% | 0.050% | 0.034% |
| the same over 10 mismatch samples | at most 2% | 1.06% worst | | | |
| wake-up to within 2% of 1.5 V | at most 5 us | no value | no value | no value | no value |
| first class-D edge after the amplifier holds | at least 0 us | 1.91 us | 1.87 us | 1.85 us | 1.92 us |
| power-down current, both supplies, after a run | at most 5 uA at ff_hot | 0.61 uA | 0.41 uA | 0.50 uA | 1.75 uA |
| summed current of the six output devices, en low | at most 1 uA | 0.0005 uA | 0.000001 uA | 0.009 uA | 0.10 uA |
| bias start-up | at most 1 us | 0.18 us | 0.21 us | 0.26 us | 0.16 us |
| quiescent current, class-D off, no load | at most 8 mA | 5.71 mA | | | |
| sequencer bench failures and unknown outputs | 0 | 0 and 0 | | | |
| sequencer slack at the slow and fast Liberty corners | at least 0 ns | 0.46 and 0.16 ns | | | |
| sequencer routing and DRC violations (density included) | 0 | 0 | | | |

The efficiency stretch goal of 65% is met at tt. Wake-up gives no value because the ripple peak
leaves the 30 mV band every cycle (ripple_peak below), and the model rows wait for the model.

Project rows of the reviews (schematic, same run):

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| en_bias to en_amp, en_amp to en_classd | 0.9 to 1.1, 1.9 to 2.1 us | 1.000, 2.000 | 1.000, 2.000 | 1.000, 2.000 | 1.000, 2.000 |
| die vdd, pvdd peak in the first microsecond | at most 3.96 V | 3.305, 3.331 | 3.004, 3.028 | 3.004, 3.023 | 3.605, 3.633 |
| lx lowest, eff / ripple | at least -1 V | -0.62 / -0.57 | -0.63 / -0.58 | -0.60 / -0.54 | -0.59 / -0.54 |
| lx highest above vdd, eff / ripple | at most 1 V | -0.01 / -0.04 | -0.01 / -0.04 | -0.02 / -0.05 | -0.01 / -0.03 |
| ripple peak at the 25 Ohm node | at most 24 mV | 30.7 mV | 31.5 mV | 47.4 mV | 32.7 mV |
| power-down current at every corner | at most 5 uA | 0.61 uA | 0.41 uA | 0.50 uA | 1.75 uA |
| MPH and MNL gate drive 100 ns after en falls, clock stopped | at most 0.1 V | 0.024, 0.011 | 0.032, 0.010 | 0.036, 0.013 | 0.018, 0.011 |
| sensed ratio error (10 mismatch samples at tt) | at most 10% | 2.3% (4.1%) | 3.1% | 3.5% | 1.7% |
| bias regulator phase margin | at least 45 deg | 74.7 | 75.7 | 76.7 | 73.4 |
| comparator trips, rising and falling (10 samples at tt) | 315 to 385, 90 to 110 uA | 360, 95.6 (346 to 370, 91.2 to 97.6) | 358, 95.9 | 363, 95.5 | 362, 95.5 |
| output impedance at 5 MHz at 1.2 V | at most 4 Ohm | 0.10 | 0.11 | 0.22 | 0.09 |
| phase margin at 1.2 V | at least 45 deg | 88.7 | 90.4 | 89.5 | 86.6 |
| output impedance at 5 MHz, -20 / 0 / +20 mA | at most 4 Ohm | four points give no value (C11) | | | |
| phase margin, -20 / 0 / +20 mA | at least 45 deg | one point gives no value (C11) | | | |
| ringing left after +-20 mA load steps at 1.2 V | at most 5 mV | 1.64 mV | 2.55 mV | 3.76 mV | 0.84 mV |
| local-loop phase margin, -40 mA to the load current | at least 45 deg | no value | no value | no value | -8.4 deg |
| hand-over glitch (10 samples at tt) | at most 30 mV | 429 mV (405 to 441) | 526 mV | 535 mV | 375 mV |
| SW1 opens, rising (10 samples) | 1.25 to 1.35 V | 1.301 V (1.265 to 1.323) | 1.217 V | 1.207 V | 1.283 V |
| SW2 opens, falling (10 samples) | 1.05 to 1.15 V | 1.105 V (1.076 to 1.130) | 1.130 V | 1.125 V | 1.088 V |
| SW1 closes above, SW2 closes below 1.2 V (10 samples) | at least, at most 1.2 V | 1.251, 1.163 (1.215 to 1.272, 1.134 to 1.189) | 1.277, 1.185 | 1.270, 1.184 | 1.232, 1.146 |
| MPCS and MNCS on at once during the hand-over (10 samples) | at most 4 mA | 17.8 mA (16.4 to 18.7) | 22.6 mA | 18.2 mA | 14.4 mA |
| MPCS, MNCS idle at 1.2 V (10 samples) | 1 to 4 mA | 0.002, 0.049 mA | 0.0001, 0.041 mA | 0.008, 0.025 mA | 0.033, 0.079 mA |

The local-loop testbench gives no value at tt, ss_cold and ss_hot because the first-cut amplifier
does not hold 1.2 V while sinking 40 mA (1.23 to 1.37 V). Every amplifier row missed here stands
in `signoff/pending` with the attempts made on it.

Design figures printed by the same run: the switching frequency at 1.5 V is 7.5 to 8.3 MHz, the
die's pgnd swings 44 to 64 mV at 1.5 V and its analog ground under 0.01 mV, and vddd carries 0.37
to 1.42 uA of the power-down current.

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
Every port is labelled on Metal4. The cell holds 108 devices in 208.3 by 514.5 um.

![kr_amp layout](doc/kr_amp_layout.png)

The picture is made from the GDS by `layout/kr_amp_png.py` (`make layout-picture`).

Magic extracts every finger as a transistor of its own (681 against 108), which made the
whole-circuit runs four times as long and renumbered the devices that the quiescent and
power-down testbenches probe. `scripts/extract_kr_amp.py` (`make extract`, part of `make build`)
runs Magic on the GDS with capacitance to substrate and between wires, merges the fingers back
into the schematic's devices by their nets, under the schematic's names, and keeps the parasitic
capacitors. It stops on a device it can't match one to one or whose size is off by more than 1%.
Both configurations simulate kr_amp from this netlist (its layout key in `signoff/kadrail.toml`
and `signoff/kr_amp.toml`), and signoff's LVS and capacitance checks judge it against the schematic
and against Magic's own extraction.

`signoff/kr_amp.toml` judges the drawn amplifier alone: zero DRC errors in the kit's KLayout
deck, an LVS match of 108 devices and 17 ports, and the output impedance of the extracted netlist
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

CPU minutes of each bench in the CI run of commit 3c3576d (one ngspice thread a run, eight runs at
a time on 8 cores), taken from each run's start and end. The whole CI run took 43.1 minutes of
wall time and 334 CPU minutes, kr_amp's own checks included. It meets the 60-minute bound but
misses the 30-minute aim, and the burst, eff and powerdown runs miss the 10-minute budget a run;
`signoff/pending` lists it as runtime_budget. The amplifier rows added 45 CPU minutes against the
run of commit c82b08d (36.6 minutes, 268 CPU minutes). On the project's extraction of kr_amp the
whole-circuit ripple run at tt took 1.3 times as long as on the schematic (206 against 158 s),
against 4.4 times on Magic's own netlist.

| bench | runs | longest run | all runs |
|---|---|---|---|
| powerdown | 4 | 11.6 | 44.7 |
| eff | 4 | 11.8 | 44.1 |
| pm | 52 | 6.8 | 43.1 |
| zout | 52 | 6.9 | 37.2 |
| ripple | 14 | 3.1 | 36.8 |
| amp_handover | 14 | 2.2 | 29.4 |
| wake | 4 | 6.7 | 24.8 |
| clock_stop | 4 | 4.5 | 17.5 |
| burst | 1 | 17.4 | 17.4 |
| amp_idle | 14 | 1.0 | 11.4 |
| hold | 14 | 0.6 | 7.6 |
| comp_trip | 14 | 0.5 | 6.4 |
| amp_local | 4 | 1.6 | 3.9 |
| step, bw, sense_ratio, quiescent, bias_start, bias_loop | 31 | 0.8 | 7.6 |
| seq_sim, seq_flow | 1 each | 1.4 (the flow) | |
