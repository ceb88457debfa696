Design failures
===============

Each entry is a failure met while building Kadrail, with its cause and the fix that went in. Block
figures come from the block testbenches in ``benches/blocks`` run with ``scripts/ngrun`` on the
schematic.

Comparator falling trip 15 to 19% low
-------------------------------------

The first kr_comp tripped at 81 to 85 uA instead of Ith1 = 100 uA. Channel-length modulation in the
fold was the cause, because the folded NMOS mirror output sits 1.3 V above its diode and the PMOS
mirror output at the compare node also runs at a higher drain voltage than its diode. The NMOS pair
went to L = 1 um, and the threshold mirrors took the same length as the PMOS output device, so the
two drain-voltage errors cancel at the compare node. The trips are now 375 and 97 uA at tt
(``kr_comp_trip``).

Comparator too slow with a large PMOS mirror
--------------------------------------------

With the PMOS mirror at 80/1 um the comparator took 5.4 ns for 100 uA of overdrive, set by the
compare-node capacitance. The mirror went to 40/0.5 um, which gives 5.2 ns for 75 uA of overdrive
and a falling delay of 2.6 ns instead of 4.3 ns.

Class-D dead time under 1 ns
----------------------------

A fan-out-4 chain of sg13_hv devices at full gate drive switches so fast that the break-before-make
loop gave only 0.3 to 0.6 ns of dead time at tt. Weak stacks were put in the turn-on path of each
chain (the NOR's PMOS at 4 um, the NAND's NMOS at 1/0.6 um), and the turn-off paths stay fast. The
dead time is now 1.2 to 2.2 ns at every corner (``kr_classd_switch``).

Class-D switching energy too high
---------------------------------

The first switches (9000 and 3600 um) took 579 pJ a cycle, because the gate charge is about
4 fF/um once the Miller charge from lx, the drivers and the lx junction are counted, not the
2.5 fF/um assumed. The geometric-mean sizing was redone with the measured figure, which gives
7000 and 2800 um and 441 pJ a cycle at tt.

Driver testbench stopped on the first hard lx edge
--------------------------------------------------

Under ``uic`` every chain node started at zero and the run stopped with a 10 ps time step at ff_hot.
The chain nodes now start from ``.ic`` at the pwm-low state. The combined comparator and driver
testbench still stopped at ss_hot where MPH turns on while the body diode conducts. A 5 ps step
limit and 2 pF of coil winding capacitance in the testbench fixed it.

Comparator latched high at enable
---------------------------------

When kr_comp is enabled with isense already at Ioff, the threshold mirror gates (20 uA into about
0.2 pF) come up several nanoseconds after the isense path. The comparator then latches high with
Ith2 off and stays high. The block testbench starts isense at zero until the thresholds are up.
In the whole circuit the class-D stage is enabled 2 us after the comparator, and a comparator that
starts high only turns the high side on first.

Amplifier hand-over oscillated with gated follower gates
--------------------------------------------------------

The first kr_amp pulled a switched-out follower's gate to its rail. When the follower was switched
back in, its gate charged from the rail at 20 uA while its reference current was already on, so
the local loop drove both common-source devices to full current (25 to 87 mA at once) and the
output swung between the rails through 1.06 to 1.3 V. The follower gates now track drive at every
output voltage, and only the follower's drain path and its reference are switched.

Amplifier local loops fed through current mirrors
-------------------------------------------------

Sensing each follower at 1/10 and feeding the error through mirrors gave too little local loop
gain and capped sourcing at the mirror ratio times the reference. Each follower is now a flipped
voltage follower whose drain feeds the class-AB node pair directly, so the common-source devices
carry the load and the follower keeps its 1 mA.

OTA gain-bandwidth a quarter of its target
------------------------------------------

A 40/1 um sg13_hv PMOS input pair at 40 uA gave 0.29 mS, not the 1 mS expected from weak
inversion, and the loop crossed over at 3.8 MHz. The pair went to 120/0.5 um at 60 uA (0.75 mS)
and the compensation capacitor to 1.8 pF, which gives a crossover near 15 MHz with about 88 deg
of margin at tt (``pm``).

Folded-cascode offset at low output
-----------------------------------

With the NMOS cascode gate at 0.82 V the fold nodes sat at 0.13 V, the fold sinks left
saturation, and vout was 13% high at 0.5 V. A smaller cascode bias diode (0.8/0.45 um), 1 um
cascodes and a wider PMOS level shifter, which raises drive by about 0.15 V, brought the error at
0.5 V to 1.3% and at 1.5 V to 0.1%.

Slowed hand-over switches made a relaxation oscillator
------------------------------------------------------

RC filters on the follower switch gates, meant to spread the hand-over step over 50 ns, left the
switches half on long enough for the hand-over comparators to chatter. The output relaxed between
0.5 and 1.6 V. The filters were removed. The hand-over now leaves a glitch of about 0.4 V for
about 10 ns, which is listed as open under R5.

Drain switches cut off at the slow corners
------------------------------------------

A single PMOS in MNSF's drain path cut off once g_pcs fell below about 1.7 V, so at ss the
amplifier could not pull MPCS's gate low enough to source 60 mA and the output collapsed. Both drain
switches are now transmission gates.

Floating follower drains stopped the simulator
----------------------------------------------

With a follower switched out, its drain node had no DC path, and the efficiency run stopped with
"timestep too small" at that node. A weak long device now holds each switched-out drain near its
rail.

Whole-circuit operating point did not converge
----------------------------------------------

A plain operating point of the whole circuit failed in gmin and source stepping and then in the
transient fallback, whenever the amplifier carried its full load. The bias block's start-up node
was defined only by leakage (fixed in kr_bias, which now converges alone at every corner), and the
hand-over comparators admit a balanced solution at their trip points. Even with node-set values of vout,
tap, fb and the hand-over nodes, the AC operating point of the bandwidth bench landed on that
balanced state (vout 1.299 V with the OTA at its rail) and read a gain of zero. Every testbench now
starts every node at zero and ramps the supplies (uic), and the bandwidth and phase-margin benches
read the response from small tones in a transient run instead of an AC analysis.

Bias start-up defined only by leakage
-------------------------------------

The first kr_bias kick node sat at vdd through a device carrying no current, so the zero-current
state was nearly a DC solution too. On a supply step with en already high the kick never fired and
the core took about 9.7 us to start. The start-up now compares a copy of the core current with a
weak pull-up, so the kick node has a DC value in every state, and a switch gated by en opens the
kick path while disabled. Start-up is 0.17 to 0.26 us over the corners (``kr_bias_start``).

Bias output currents spread over corners
----------------------------------------

Mirroring the beta-multiplier current directly gave -21% at ss_cold and +33% at ff_hot. The outputs
are now vref over an rppd resistor, forced by a small OTA and follower, which gives -10% to +9%.

Level-shifter supply detector
-----------------------------

The plan's vdd-supplied inverter with vddd as its input draws static current whenever vddd is
present, because its PMOS sees about 2 V of gate drive. kr_lshift instead has a node pulled low only
by vddd and lifted by leakage, a weak hold device and a capacitor to vdd. If vddd collapses while
vdd stays up with the latch on, only leakage lifts it, which takes about 0.4 ms at ff_hot.

Switch-node convergence
-----------------------

With only the switch junctions on lx, the switching testbenches stopped with "timestep too small"
at lx on the first hard edge. The board model now carries 3 pF of pad, bond and trace capacitance
on lx and on vout, and 0.5 pF of winding capacitance across the inductor. With 2 pF of winding
capacitance and nothing else, each lx edge coupled a 1 V spike into vout.

Power-down device measure read zero
-----------------------------------

The first power-down testbench indexed a vector of window ends that ngspice did not fill, so every
device measure ran over an empty window and read exactly zero, which would have passed the
device row. The testbench now sums the six output devices' drain currents and averages the sum over
two explicit windows, one at the end of each phase.

Sequencer ran at twice its speed in co-simulation
-------------------------------------------------

The logic bridge into kr_seq had an undefined band between its low and high thresholds, so Icarus
saw each clock edge as 0, x and then 1 and counted two rising edges. In the wake run at tt en_bias,
en_amp and en_classd rose 0.5 and 1.0 us apart instead of 1 and 2 us. The bridge now has one
threshold at vddd/2, and the wake testbench fails unless the two steps are 0.9 to 1.1 us and 1.9 to
2.1 us.

Small-signal benches passed with the output moving outside their tones
----------------------------------------------------------------------

The phase-margin and output-impedance testbenches read only the tones they injected, so an output
that rang at another frequency still gave a figure. The measurement now takes the mean and every
injected tone out of vout and fails when more than 2 mV rms is left. The first runs at tt failed it
at 1.5 V with 0 and +20 mA of load, where vout carries 3 mV at 41 to 42 MHz.

Slow MPH gate defeated break-before-make
----------------------------------------

With a weak last stage, MPH's gate rests on its Miller plateau, about 2.2 V at tt, just below the
trip point of the low-side NAND, so MNL turned on while lx was still falling. The falling dead
time was -1.1 to -1.8 ns and the idle switching energy 1.3 to 1.7 nJ a cycle. A small replica of
MPH against a weak sink now tells when MPH has turned off, and the low-side NAND waits for it.

Miller capacitor turned MPH back on
-----------------------------------

At zero coil current MNL pulls lx down at up to 7 V/ns, and the 6 pF Miller capacitor pulled MPH's
gate down to 1.9 to 2.3 V, which gave shoot-through. A 400 um PMOS now holds the gate at pvdd once
MPH is off and commanded off, and MNL waits for that hold. The gate dips only to 2.68 V at tt.

MPH off detector fired on the Miller plateau at ff_cold
-------------------------------------------------------

The detector's sink follows pvdd and mobility and carries 11 uA at ss_hot and 31 uA at ff, 3.6 V
and -20 C, so with a 1/1750 replica "off" meant 20 to 54 mA in MPH. At that crossing MPH still
carried about 40 mA on its plateau, and the falling dead time was 0.94 ns. The replica was doubled
to 1/875, which trips at 10 to 27 mA, and the falling dead time is 1.91 to 4.14 ns over eight
corners (``kr_classd_switch``).

MNL turn-on rang the package
----------------------------

A fast MNL gate stepped lx 0.5 V from the clamp to ground in 0.2 ns and rang the lx and vout bond
wires near 3 GHz, which put 30 mV on the load at ff_cold. The spike window of the switch testbench
looked only 4 ns past the lx fall and missed the same ring at tt. MNL's turn-on driver was halved,
and the testbench now measures the load from MNL's own turn-on (-10 mV at ff_cold).

Sense replicas off ratio and off the output drain voltage
---------------------------------------------------------

The replicas were sized by width, with ratios of 67 to 160, and their drains sat at mirror diode
voltages instead of vout. They are now 1/100 of their devices in fingers, with their drains held
at vout by flipped followers and every mirror cascoded. A single 3 um follower replica carried 1.5
to 1.9 times its share from the narrow-width threshold shift, so each follower replica is a 10 um
finger followed by a 10:3 or 5:2 finger-ratio mirror. The ratio is 97 to 103.5 at every corner
(``kr_sense_ratio``).

Uncascoded sense mirrors
------------------------

The weak-inversion hv mirrors gained up to 19% for 1.3 V of drain difference, and Ioff ran 10%
high. Every sense mirror is now cascoded. With 90/0.45 um mirrors the worst error over 10 mismatch
samples was 9.9%; 180/0.9 um mirrors give 4.1%. Their larger gates and 20 uA of hold bias slowed
the release of isense to 15 to 20 ns, so the hold bias went to 40 uA and isense settles in 3 to
6 ns.

Power-down supply current still falling after a run
---------------------------------------------------

The reworked powerdown testbench runs the bias and the amplifier for 0.5 us and then disables them.
With the first amplifier the vdd current was 97 and 77 uA in two windows 0.5 us apart at tt, so the
figure of the first cut was a leakage taken while charge was still draining. The testbench now
leaves idd_ua out, which fails its rows, unless the two windows agree within 10%.

Amplifier crowbar in power-down
-------------------------------

vbn and vbp floated when the amplifier was disabled, so the class-AB pair could conduct between
the two gate pull-ups, and a path through it drew 150 uA at ss_cold. The reworked powerdown
testbench saw the supply current still falling from 97 to 77 uA at tt after the amplifier had run.
vbn is now held low and vbp high while disabled, which turns the pair off, and n2 is held at vdd.

Local loops with almost no margin
---------------------------------

A testbench that breaks each local loop at its follower's drain (``kr_amp_local``, third amplifier
cut, commit 22c9a67) read 1 to 24 deg on the product's loops, with one case that encircles -1. They
cross over above the output pole. Miller capacitors of 4 pF from each common-source gate to out,
and 9.6 pF between the two gates so that the far gate moves with the near one, give 43.9 to
48.1 deg. A stronger class-AB pair alone did not help, and 5.8 pF of Miller capacitance on g_pcs
cost the sinking loop margin. That cut is not in the product (see the quiescent entry below).

Same-type replicas stacked through the OTA output
-------------------------------------------------

The third cut first built each follower gate from a same-type replica stacked on drive. The
replicas' current mismatch then flowed into the OTA output and left out at 1.30, 1.56 and 2.12 V
for 1.2, 1.5 and 2.3 V. Gate-driven level shifters replaced the stack, and an 800 uA class-AB pair
keeps the idle spread of the density-matched shifter within a factor of two.

Hand-over glitch from a keeper with fast switches
-------------------------------------------------

With fast drain switches, a keeper left the switched-out drain 0.5 to 1 V from g_pcs, because
g_pcs moves with the load, and the hand-over glitch stayed at 72 to 91 mV. Driving the switch
gates at 2.5 uA spreads each hand-over over about 200 ns, and the glitch fell to 12 to 15 mV.

Quiescent current over its row
------------------------------

The third amplifier cut met the ripple peak at tt (19.4 mV) by running the followers at 2 mA and
the class-AB pair at 800 uA, and it keeps 3/5 of a switched-out follower's reference flowing. The
whole-circuit quiescent current rose from 5.63 to 8.78 mA at tt against the 8 mA row, so the cut
was taken back out; the next cut must buy the ripple with less idle current.

Comparator flip blamed on the clamp diode
-----------------------------------------

Holding kr_comp's compare node at the first inverter's switching voltage through 50 kOhm from a
replica (commit 98ebec2) removed the lag that put the falling trip 6% low. With it, the
whole-circuit ripple run at tt stopped with too small a step, and ngspice named the class-D clamp
diode at 2.10 us, where lx sat at 3.24 V with MPH on. The diode was not the cause. The window
switch was driven from pwm_inverse, so the comparator's flip was a loop of a few fF that turns in
0.3 ns, and the run stepped into it with a 0.5 ns step. ngspice-45 runs no convergence test on its
OSDI devices (the PSP transistors and r3_cmc resistors), so the Schottky, with a tolerance of about
7 pA at 63 nA of reverse current, was the only device that could be named. Removing its reverse
branch or loosening abstol only moved the stop. The window switch now follows pwm through xma3, so
the flip loop holds the 110 fF on pwm and the step shrinks before it. The replica bias stays, and
the falling trip reads 95.5 to 95.9 uA at the four corners (``kr_comp_trip``).

Layout: n-well enclosure, ring corners and the grid
----------------------------------------------------

The first kr_amp layout gave each PMOS group's n-well 0.4 um around its tie, where the kit asks for
0.62 um in thick oxide (NW.e1); the margin is now 1.0 um with 4.4 um between groups. ntap1 and
ptap1 stop their Metal1 0.15 um short of their ends, so abutted ring pieces left notches under the
Metal1 spacing; each ring side now has its own continuous Metal1. Via centres taken from PCell
terminals and resistor segment lengths fell off the 5 nm grid until every coordinate was snapped.
KLayout in batch mode exits with status 0 on a Python `sys.exit("message")`, so the layout script
prints its errors and exits with 1.

Extracted amplifier too slow for the whole circuit
--------------------------------------------------

Magic extracts every 10 um finger of kr_amp as a transistor of its own, 681 against the
schematic's 108. The whole-circuit ripple run at tt took 568 s with that netlist against 128 s with
the schematic, and the renumbered devices broke the current probes of the quiescent and power-down
testbenches. ``scripts/extract_kr_amp.py`` now runs Magic itself and merges the fingers back into
the schematic's devices by their nets, under the schematic's names, keeping the parasitic
capacitors. signoff's LVS and capacitance checks judge that netlist, and the same ripple run took
206 s against 158 s on the schematic in a run beside it.

Fourth amplifier cut: probes lost in a nested amplifier
-------------------------------------------------------

The third cut split kr_amp into a wrapper and kr_amp_open so that its local-loop testbench could
break the follower drains. The output devices then sat one level down, and the whole-circuit
quiescent and power-down testbenches, which read xamp.xmpcs and its neighbours by name, found no
such device. The fourth cut (commit 36f7ca0) was one flat subcircuit again, and the local-loop
testbench now splits the netlist under test itself (``scripts/amp_local.py``).

Steered reference slices thrown away
------------------------------------

The third cut steered the unused slice of each follower reference to a rail, which cost 0.93 mA of
the 3.15 mA that took the whole-circuit quiescent current to 8.78 mA. The fourth cut sends the
slice into out, where the serving follower takes it, and runs the class-AB pair at 400 uA and the
follower-gate level shifters at 100 uA with replicas scaled to keep their current densities. Its
whole-circuit quiescent current was 7.41 mA at tt, extracted.

Coupling capacitor over the MIM area rule
-----------------------------------------

The 9.6 pF class-AB coupling capacitor was drawn as one 80 x 80 um plate, and the kit's deck refused
it (MIM.g, at most 5625 um2 a plate). Splitting it in the layout alone can't pass LVS, because the
kit compares perimeter as well as area. Two 40 x 80 um plates written as one instance with m=2
passed LVS but broke every mismatch run, because the kit's mismatch model of cap_cmim takes no m,
so the fourth cut held two named instances.

Local-loop testbench operating point
------------------------------------

With the hand-over latches free, the operating point at 1.2 V found no single solution, fell back
to a transient operating point and stalled. Nodesets on the latch outputs were not enough. The
testbench now holds nsf_on and psf_on at the state that vset selects, as the switches sit in the
product at those set points.

Magic's resistor bodies left as floating nets
---------------------------------------------

Magic writes each rppd body as a net that touches only parasitic capacitors. Merged as they were,
39 nets had no DC path. The project's extraction folds each such net into its neighbours, which
keeps 3819 of Magic's 4089 fF for the first-cut layout; most of what is lost is body-to-substrate
capacitance that the rppd model already carries.

Fourth amplifier cut failed extracted
-------------------------------------

On its block testbenches (schematic) the fourth cut held the hand-over glitch to 8.5 to 15.1 mV and
the quiescent current to 7.55 mA, and its whole-circuit ripple peak was 23 mV at tt. Extracted in
the whole circuit, the bandwidth record at tt carried 14.3 mV rms outside its tones and eight of
twelve impedance and margin records 2.9 to 3.9 mV, so those rows gave no value. The power-down
current still moved between its two windows at every corner, and the hand-over glitch grew to 32.6
to 41.9 mV. These benches were not run on its schematic, so the part that the wiring adds is not
known. The first cut and its layout went back in.


Block grounds on ngspice's node 0
---------------------------------

Every leaf cell, kr_core and kadrail named its ground port gnd, which ngspice takes as the global
node 0 inside a subcircuit too. The core's return current therefore never passed the package's
ground bond wires, and the die ground swung under 0.01 mV at 1.5 V while the class-D ground swung
44 to 64 mV. Every ground port and device terminal is now vss, tied to die_gnd by the benches, and
the board's pad and load subcircuits take vss as well. With that the die ground swings 6.2 mV in
the ripple testbench at tt on the extracted amplifier (``signoff sim`` of ripple). The die ground
and the pads now ring near 5 GHz at every fast edge, which takes 28% more time steps in that run.

Coil ringing while the class-D stage is off
-------------------------------------------

With both power switches off, lx floated and the coil rang with about 15 pF on lx at 26 to 29 MHz,
with a Q of a few hundred. On the drawn amplifier the start-up left 2.0 to 4.3 mV rms of this
ringing in the bandwidth, impedance and margin records, which then gave no value. kr_classd now
joins lx to vout through a transmission gate and about 400 Ohm of rppd while the stage is off.
Two first versions of that switch failed in ``kr_classd_enfall`` at tt:

- Turned on at once with en falling, it carried 4 mA from lx, still at vdd, into vout while MPH was
  still on, a 60 mV step on the load. It now turns on only once MPH is held off and MNL's gate is
  low.
- With the NMOS's source on lx, it conducted from vout in every dead time (lx at -0.69 V), a 16 mV
  dip on the load. The resistor now sits on the lx side, which starves that channel (2 mV).

Class-D block load figure against the whole circuit
---------------------------------------------------

``kr_classd_switch`` read under 3.3 mV at the load where the whole circuit has about 22 mV at each
rising lx edge. Loaded as the whole circuit loads it (coil with its winding capacitance, the vout
bond pair, and 7 nH with 0.15 Ohm for the amplifier) it read 6.5 mV at tt, still 70% low. The whole
circuit's excursion comes from the drawn amplifier's lag after the edge, which no passive stand-in
gives, so the testbench no longer prints a load figure.

Hand-over threshold rows read the glitch extracted
--------------------------------------------------

On the extracted amplifier the hand-over threshold rows missed at the slow corners and over
mismatch, where the schematic met them (SW1 opened at 1.065 V at ss_hot). The testbench reads vout
where each switch's gate passes mid-swing, and extracted, the hand-over glitch has begun before
that instant: at ss_hot vout fell from 1.335 V to 1.056 V as SW1's gate moved. The dividers trip
inside their bands, and the cure is the glitch itself, which the fifth amplifier cut takes on.

Amplifier parked under SW1's threshold at ss_hot
------------------------------------------------

MNSF's drain feeds g_pcs, so the NMOS loop can pull MPCS's gate no lower than the output. With
MPCS at 2000 um that loop sourced the load only up to about 1.36 V at 3.0 V and 85 C. SW1's rising
threshold spreads with vref, the d1 divider and the hand-over comparator's offset, and where it lay
above that ceiling SW1 never opened, MPSF never took over and the output parked near 1.36 V (3 of
60 mismatch samples at ss_hot). MPCS went to 3000 um, with its sense and idle replicas, so the
NMOS loop alone holds 1.5 V into 25 Ohm at ss_hot (1.498 V, hold testbench on the schematic with
SW1 held closed in a copy), far above SW1's 1.3 V threshold.

SW1 opened before SW2 closed on a fast swing
--------------------------------------------

With MPCS at 3000 um the zout testbench at tt, 2.3 V gave no value. After the start-up transient
the output rose from 0.3 V through both hand-over thresholds within about 10 ns, both comparators
flipped together, and SW1 opened about 50 ns later while SW2 was still open. With no follower in
service the output fell back to 0.3 V, and the cycle repeated every 100 ns until 1.5 us. The
narrower MPCS had escaped at tt only because its NMOS loop stalled lower. The mode logic now
interlocks the two switches: SW1 opens only while SW2 is closed and SW2 only while SW1 is closed,
and on a slow swing the thresholds are unchanged (``amp_handover``, 1.287 to 1.322 V for SW1).

Interlock crowbar and bias-line tail in power-down
--------------------------------------------------

The first interlock drew 56 to 118 uA in power-down. Its device xmpn2c conducts while nsf_on is
low, and it joined n2, which a keeper held at vdd, to psf_on, held at ground. The keeper went,
because xmpn2c itself now ties n2 to psf_on while disabled. The powerdown testbench then refused
ss_hot, whose two windows differed by 10.1%. The tail came from kr_amp's fast bias lines, bhp and
bhn, which drifted through their diodes for microseconds after en fell while the devices on them
drew a decaying current (about 100 nA at ss_hot, with the first cut's netlist too). Both lines are
now held at their off rails, and the windows agree within 6.5% at every corner.
