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
a clean clone of commit 296e04e with an empty HOME (its table is
`build/signoff/kadrail/spec/values.csv` after `make test`). The column "netlist" says what each
row simulates. "extracted" means that kr_amp runs as its drawn layout's extraction (the project's
merged netlist, capacitance only) and the other blocks as their schematics; "schematic" means that
the row's bench holds no kr_amp. Every whole-circuit row is extracted. The run ended in SIGNOFF
OPEN: every item that failed stands in `signoff/pending` with its reason, and no row there lacks a
failing item. kr_amp's own configuration gave SIGNOFF PASS in the same run.

| row | limit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| efficiency, 100 kHz sine 0.5 to 2.3 V | at least 55% | extracted | 66.7% | 69.8% | 68.6% | 63.2% |
| tracking error over that period | at most 50 mV rms | extracted | 14.4 mV | 15.0 mV | 20.6 mV | 13.1 mV |
| burst tracking error (sequencer in d_cosim) | at most 50 mV rms | extracted | 21.9 mV | | | |
| ripple at 1.5 V | at most 40 mV rms | extracted | 10.9 mV | 11.7 mV | 17.4 mV | 10.7 mV |
| ripple over 10 mismatch samples | at most 40 mV rms | extracted | 10.2 to 11.5 mV | | | |
| output impedance at 1 MHz, 0.5 / 1.5 / 2.3 V | at most 2 Ohm | extracted | 0.033 / 0.023 / 0.024 | 0.033 / 0.023 / 0.023 | 0.038 / 0.020 / 0.019 | 0.034 / 0.023 / 0.024 |
| output impedance at 5 MHz, 0.5 / 1.5 / 2.3 V | at most 4 Ohm | extracted | 0.11 / 0.07 / 0.06 | 0.11 / 0.07 / 0.08 | 0.17 / 0.14 / 0.18 | 0.12 / 0.07 / 0.06 |
| phase margin, 0.5 / 1.5 / 2.3 V | at least 45 deg | extracted | 85.8 / 86.8 / 86.0 | 88.2 / 88.4 / 86.2 | 87.1 / 87.5 / 85.9 | 84.6 / 84.8 / 84.5 |
| tracking bandwidth at 1.5 V | at least 3 MHz | extracted | 17.3 MHz | 15.4 MHz | 12.9 MHz | 19.7 MHz |
| amplifier alone holds 1.5 V into 25 Ohm | at most 2% | extracted | 0.035% | 0.068% | 0.070% | 0.010% |
| the same over 10 mismatch samples at tt and 60 at ss_hot | at most 2% | extracted | 1.12% worst | | 1.08% worst | |
| wake-up to within 2% of 1.5 V | at most 5 us | extracted | 1.47 us | no value | no value | no value |
| first class-D edge after the amplifier holds | at least 0 us | extracted | 1.90 us | 1.79 us | 1.78 us | 1.91 us |
| power-down current, both supplies, after a run | at most 5 uA at ff_hot | extracted | 0.54 uA | 0.40 uA | 0.45 uA | 1.68 uA |
| summed current of the six output devices, en low | at most 1 uA | extracted | 0.0006 uA | 0.000001 uA | 0.010 uA | 0.12 uA |
| bias start-up | at most 1 us | schematic | 0.18 us | 0.21 us | 0.26 us | 0.16 us |
| quiescent current, class-D off, no load | at most 8 mA | extracted | 5.75 mA | | | |
| sequencer bench failures and unknown outputs | 0 | RTL | 0 and 0 | | | |
| sequencer slack at the slow and fast Liberty corners | at least 0 ns | flow | 0.46 and 0.16 ns | | | |
| sequencer routing and DRC violations (density included) | 0 | flow | 0 | | | |

The efficiency stretch goal of 65% is met at tt. Wake-up gives no value at ss_cold, ss_hot and
ff_hot: the output enters the 30 mV band 1.78 to 1.91 us before the first class-D edge, but the
ripple peak (32.1, 49.2 and 31.6 mV there) leaves the band every cycle, so the last entry comes
within 0.08 us of the end of the record (ripple_peak below). The model rows wait for the model.

Project rows of the reviews (same run):

| row | limit | netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| en_bias to en_amp, en_amp to en_classd | 0.9 to 1.1, 1.9 to 2.1 us | extracted | 1.000, 2.000 | 1.000, 2.000 | 1.000, 2.000 | 1.000, 2.000 |
| die vdd, pvdd peak in the first microsecond | at most 3.96 V | extracted | 3.304, 3.332 | 3.003, 3.028 | 3.004, 3.023 | 3.604, 3.634 |
| lx lowest, eff / ripple | at least -1 V | extracted | -0.62 / -0.57 | -0.63 / -0.58 | -0.59 / -0.54 | -0.59 / -0.54 |
| lx highest above vdd, eff / ripple | at most 1 V | extracted | -0.01 / -0.04 | -0.01 / -0.04 | -0.02 / -0.05 | -0.01 / -0.03 |
| ripple peak at the 25 Ohm node | at most 24 mV | extracted | 28.9 mV | 32.1 mV | 49.2 mV | 31.6 mV |
| peak tracking error, loop delay taken out | at most 45 mV | extracted | 420 mV | 331 mV | 354 mV | 132 mV |
| power-down current at every corner | at most 5 uA | extracted | 0.54 uA | 0.40 uA | 0.45 uA | 1.68 uA |
| MPH and MNL gate drive 100 ns after en falls, clock stopped | at most 0.1 V | extracted | 0.002, 0.0002 | 0.0002, 0.0003 | 0.006, 0.0005 | 0.001, 0.001 |
| sensed ratio error (10 mismatch samples at tt) | at most 10% | schematic | 2.3% (3.9%) | 3.1% | 3.5% | 1.7% |
| bias regulator phase margin | at least 45 deg | schematic | 74.7 | 75.7 | 76.7 | 73.4 |
| comparator trips, rising and falling (10 samples at tt) | 315 to 385, 90 to 110 uA | schematic | 360, 95.6 (346 to 370, 91.2 to 97.6) | 358, 95.9 | 363, 95.5 | 362, 95.5 |
| output impedance at 5 MHz at 1.2 V | at most 4 Ohm | extracted | 0.08 | 0.08 | 0.13 | 0.08 |
| phase margin at 1.2 V | at least 45 deg | extracted | 86.6 | 88.3 | 87.4 | 84.7 |
| output impedance at 5 MHz, -20 / 0 / +20 mA | at most 4 Ohm | extracted | 0.089 to 0.76 Ohm over all 36 points | | | |
| phase margin, -20 / 0 / +20 mA | at least 45 deg | extracted | 84.3 to 88.5 deg over all 36 points | | | |
| ringing left after +-20 mA load steps at 1.2 V | at most 5 mV | extracted | 0 mV | 0 mV | 0.04 mV | 0 mV |
| local-loop phase margin, -40 mA to the load current | at least 45 deg | extracted | no value | no value | no value | 0.34 deg |
| hand-over glitch (10 samples at tt) | at most 30 mV | extracted | 437 mV (414 to 459) | 498 mV | 470 mV | 383 mV |
| SW1 opens, rising (10 samples) | 1.25 to 1.35 V | extracted | 1.311 V (1.284 to 1.349) | 1.322 V | 1.288 V | 1.292 V |
| SW2 opens, falling (10 samples) | 1.05 to 1.15 V | extracted | 1.083 V (1.052 to 1.134) | 1.106 V | 1.101 V | 1.068 V |
| SW1 closes above, SW2 closes below 1.2 V (10 samples) | at least, at most 1.2 V | extracted | 1.241, 1.202 (1.215 to 1.278, 1.168 to 1.256) | 1.266, 1.225 | 1.266, 1.215 | 1.227, 1.176 |
| MPCS and MNCS on at once during the hand-over (10 samples) | at most 4 mA | extracted | 15.9 mA (15.0 to 17.0) | 18.7 mA | 14.3 mA | 12.6 mA |
| MPCS, MNCS idle at 1.2 V (10 samples) | 1 to 4 mA | extracted | 0.0015, 0.035 mA | 0.00005, 0.031 mA | 0.008, 0.017 mA | 0.033, 0.060 mA |

The local-loop testbench gives no value at tt, ss_cold and ss_hot because the first-cut amplifier
does not hold 1.2 V while sinking 40 mA (1.238 V at tt). The hand-over threshold rows read vout at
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
Every port is labelled on Metal4. The cell holds 113 devices in 214.3 by 542.5 um.

![kr_amp layout](doc/kr_amp_layout.png)

The picture is made from the GDS by `layout/kr_amp_png.py` (`make layout-picture`).

Magic extracts every finger as a transistor of its own (789 against 113), which made the
whole-circuit runs four times as long and renumbered the devices that the quiescent and
power-down testbenches probe. `scripts/extract_kr_amp.py` (`make extract`, part of `make build`)
runs Magic on the GDS with capacitance to substrate and between wires, merges the fingers back
into the schematic's devices by their nets, under the schematic's names, and keeps the parasitic
capacitors. It stops on a device it can't match one to one or whose size is off by more than 1%.
Both configurations simulate kr_amp from this netlist (its layout key in `signoff/kadrail.toml`
and `signoff/kr_amp.toml`), and signoff's LVS and capacitance checks judge it against the schematic
and against Magic's own extraction.

`signoff/kr_amp.toml` judges the drawn amplifier alone: zero DRC errors in the kit's KLayout
deck, an LVS match of 113 devices and 17 ports, and the output impedance of the extracted netlist
at 5 MHz by injected current (`benches/blocks/kr_amp_zout.spice`, closed loop on its own gain
resistors, DC load on a ramped bench sink). From the CI run of commit 296e04e, which ended in
SIGNOFF PASS for kr_amp (the project's extraction, capacitance only):

| vset | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.5 V | 0.105 Ohm | 0.096 Ohm | 0.148 Ohm | 0.114 Ohm |
| 1.5 V | 0.088 Ohm | 0.086 Ohm | 0.145 Ohm | 0.099 Ohm |
| 2.3 V | 0.082 Ohm | 0.094 Ohm | 0.174 Ohm | 0.084 Ohm |

The limit is 4 Ohm.

Two planted faults check the checks, each a patch in `tests/faults/` that the sign-off command
applies to a copy: `amp_well_margin` draws each PMOS group's n-well 0.4 um around its tie, which
the DRC check must refuse, and `sense_replica_third` draws MPCS's replica in kr_sense with one
finger instead of three, which the sense_ratio row must refuse (sourcing ratio 297 to 301 at tt). The
CI run of commit 296e04e caught both.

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

CPU minutes of each bench in the CI run of commit 296e04e on this machine (one ngspice thread a
run, eight runs at a time on 8 cores), taken from each run folder's first and last file times;
they add up to the run's 278 CPU minutes of user time. The whole of `.ci/run` took 35.5 minutes
of wall time, kr_amp's own configuration under a minute of it. CI's own run of the same commit,
on the machine it landed on, passed in 110 minutes, close to the 120 minutes that CI may take
there, and 278 CPU minutes are over the 240 that the 30-minute aim allows, so `signoff/pending`
lists it as runtime_budget. Two costs were measured on commit db0070c: the die ground, a node of
the solution behind its bond wires, rings with the pads near 5 GHz at every fast edge (28% more
steps in the ripple run at tt than with ideal block grounds), and the extraction's capacitors
cost about 25% more a step than the schematic. trtol 28 in ripple, eff and powerdown, the
co-simulation trtol restored in clock_stop, and a wake record that ends 1.7 us after the first
class-D edge took a quarter to two fifths of the steps out of those runs then, with every row
figure within 0.5%.

| bench | runs | longest run | all runs |
|---|---|---|---|
| eff | 4 | 10.3 | 37.8 |
| hold | 74 | 0.5 | 30.5 |
| pm | 52 | 0.7 | 29.3 |
| powerdown | 4 | 7.6 | 28.8 |
| ripple | 14 | 2.0 | 26.2 |
| amp_handover | 14 | 1.9 | 24.5 |
| burst | 1 | 21.4 | 21.4 |
| wake | 4 | 5.5 | 20.8 |
| zout | 52 | 0.5 | 19.4 |
| clock_stop | 4 | 3.7 | 14.1 |
| amp_idle | 14 | 0.7 | 8.9 |
| comp_trip | 14 | 0.5 | 5.5 |
| amp_local | 4 | 1.4 | 3.6 |
| bw, step, sense_ratio, quiescent, bias_start, bias_loop | 31 | 0.6 | 5.6 |
| seq_sim, seq_flow | 1 each | 0.9 (the flow) | 0.9 |
