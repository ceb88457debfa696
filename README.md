# Kadrail

Kadrail is a hybrid switching supply modulator for the power amplifier of a burst-mode polar
transmitter, built on IHP SG13G2 with sg13_hv MOS devices and rppd resistors. A wideband
two-quadrant linear amplifier sets vout = 3 x vin (0.3 to 2.4 V into a 25 Ohm PA), and a
hysteretic class-D stage supplies the bulk of the load current through an off-chip 2.2 uH
inductor. The comparator watches an N:1 replica of the amplifier's output current, so the
amplifier carries only the ripple. A wake-up sequencer brings up the bias, then the amplifier,
then the class-D stage, and shuts them down in reverse order.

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

@RESULTS@

## Running it

On a fresh machine with the kit in `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make burst` | the main job: builds the sequencer and runs the whole burst (enable, wake-up, envelope, shutdown) at the typical corner, printing the tracking error and the efficiency |
| `make test` | what CI runs: the Python tests, then `signoff run` on every configuration in `signoff/` |
| `scripts/ngrun DECK CORNER` | one block testbench from `benches/blocks/` at one corner, in a run folder of its own; it fails on a simulator error or when the deck prints no figure |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
judges every bench against the locked limits in `signoff/kadrail.limits.toml` and the project's own
rows in `signoff/kadrail.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. The
project also needs ngspice with the XSPICE d_cosim model, Icarus Verilog, Yosys with read_slang,
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout and Python 3 with pytest. `.ci/run` checks that
the machine tools are there and installs pytest.

## Bench conditions

Every whole-circuit bench feeds the die through `board_package` in `benches/board.spice`: two bond
wires of 1 nH and 50 mOhm on vdd, gnd, lx and vout and on the class-D stage's own pvdd and pgnd
(joined to vdd and ground on the board only), one on vddd, vin, en, clk and rst_n, and 1 pF of
pad capacitance on each signal pin. A 500 Ohm resistor across each bond wire stands for its losses
at a few GHz. The 25 Ohm load, the inductor with its 0.5 pF winding capacitance and 3 pF on each
pin, and the 1 kOhm envelope source sit on the board side. Enables that kr_seq drives on the die
are driven through 2 kOhm with 0.2 ns edges. Each switching bench ramps the supplies from zero over
100 ns and starts its record after a pre-roll, with pwm low and the coil at 0 A at the start.

Figures that need more than one ngspice measure are computed by `scripts/measure.py`, run by the
sign-off command after each run on the waveforms that the run wrote in its own folder. It fails
the run on a missing or garbled waveform, on a small-signal record whose output is more than 2%
from its set point or carries more than 2 mV rms outside its tones, and on a wake-up that does not
stay in the band to the end of a record long enough to judge it.

The schematics carry estimated wire loads, each marked "estimate" beside the capacitor:

| cell | nets | estimate |
|---|---|---|
| kr_classd | pwm, gate_high, gate_low, lx | 50 fF, 0.3 pF, 0.2 pF, 1 pF |
| kr_sense | isense | 50 fF |
| kr_bias | ib_amp, ib_ampp, ib_sense, ib_comp, vref | 100, 100, 80, 80, 100 fF |
| kr_lshift | out, outb | 0.1 pF each |
@WIRELOADS@

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block (kr_bias, kr_amp, kr_sense, kr_comp, kr_classd, kr_lshift), the analog top kr_core with the on-die decoupling, and the top kadrail with the sequencer in d_cosim |
| `rtl/` | the wake-up sequencer kr_seq and its clock gate |
| `benches/` | one ngspice deck a sign-off bench, the board and package model, and block testbenches in `benches/blocks/` (three of which carry rows) |
| `flow/kr_seq/` | the sequencer's settings for the kit's OpenROAD flow |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `scripts/` | the measurement code, the flow script, the netlist writer for the power-down bench, and the block testbench runner |
| `tests/` | pytest tests of the measurement code and the flow scripts, the RTL testbench, and the inputs they use in `tests/cases/` |
| `doc/` | the design review table and the log of design failures |

## Run time

@RUNTIME@
