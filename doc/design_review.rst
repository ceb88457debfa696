Design review
=============

The plan was reviewed five times by reading and by small runs: before any design work (R1 to
R10, and S1 and S2 from a second pass), after the first cut (C1 to C17, from its netlists, benches
and waveforms), after the plan took in the first-cut findings (A1 to A5), after the first cut was
drawn (D1 to D11, and D12 and D13 from later runs), and on the plan of the fifth amplifier cut
(E1 to E5). Each finding is kept below with its failing case, its severity, the fix and the run
that covers it, with that run's result. A figure named "CI run" comes from the CI run of commit
296e04e, whose tables the README gives: every whole-circuit bench and every kr_amp block row there
runs the extracted amplifier, and the other blocks stay schematics. A figure of an earlier run
names its commit or cut, and one named after a block testbench comes from ``scripts/ngrun`` on
that testbench's schematic. A result marked open stands in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last result
   * - R1
     - Comparing isense with Ith1 while the high side is off and with Ith1 + Ith2 while it is on
       turns the high side off 10 ns after it turns on, so the stage cycles near 45 MHz.
     - Blocks the design
     - kr_comp compares with Ith1 + Ith2 while pwm is low and with Ith1 while pwm is high, and
       kr_sense adds Ioff = Ith1 + Ith2/2.
     - Rows comparator_upper_trip and comparator_lower_trip (``comp_trip``) at every corner and
       over 10 mismatch samples. ``ripple`` prints fsw_mhz. kr_comp holds its compare node from a replica of the first inverter and switches its window from pwm. CI run: see the README.
   * - R2
     - The first output-impedance targets fit 0.41 Ohm in series with 46 nH, which gives about
       34 mV rms of ripple at 1.5 V. Meeting the zout rows does not imply meeting ripple.
     - Misses ripple margin
     - Targets of 0.7 Ohm at 5 MHz and 1.5 Ohm at 10 MHz, with zero and full amplifier current.
     - ``zout`` prints z10m_ohm, and project rows hold zout at -20, 0 and +20 mA. CI run: at 1.5 V and full load 0.07 to 0.14 Ohm at 5 MHz and 0.32 to 0.56 Ohm at 10 MHz; at no load up to 0.76 Ohm at 5 MHz (ss_hot).
   * - R3
     - A ripple peak of 39 to 52 mV leaves the 30 mV wake-up band, and a first entry into the
       band would hide it.
     - Misses wake_up
     - R2's targets. wake_us is the last entry into the band, the record runs at least 1.5 us
       past the first class-D edge and 1 us past the last entry, and vout must end in the band.
     - ``wake`` and the ripple_peak row. CI run: the output enters the band 1.78 to 1.91 us before the first class-D edge, but the ripple peak is 28.9 to 49.2 mV against the 30 mV band, so wake_us is judged only at tt, 1.47 us (open).
   * - R4
     - A follower gate switch that tracks vdd trips at the 1.5 V operating point at ss and
       3.0 V, and toggles with every ripple cycle.
     - Misses rows at the slow corners
     - SW1 and SW2 trip at fixed output voltages from vref, with about 50 mV of hysteresis.
     - ``zout``, ``pm`` and ``bw`` print the states of both switches and fail when either moves
       during the record. CI run: SW1 off and SW2 on at 1.5 and 2.3 V, SW1 on and SW2 off at 0.5 V, both on at 1.2 V, at every corner. The rows handover_sw1_opens, handover_sw2_opens, handover_both_in_at_1v2 and handover_sw2_in_below_1v2 (``amp_handover``) hold both thresholds at every corner and over 10 mismatch samples; CI run: see the README.
   * - R5
     - Where both loops act, KCL fixes only MPCS minus MNCS, and a follower error of 60 mV can
       drive about 8 mA from MPCS into MNCS.
     - Quiescent and zout at risk
     - The floating class-AB pair is the minimum selector, and the follower gate spacing comes
       from same-type replicas (C9).
     - ``quiescent`` prints the idle currents of MPCS and MNCS. Rows overlap_crowbar and overlap_crowbar_mismatch hold the current that MPCS and MNCS carry at once during the hand-over ramp at 4 mA, and the overlap_idle rows the idle at 1.2 V (C9). CI run: see the README (open). ``kr_amp_overlap`` sweeps vset from 0.3 to 2.4 V and back with no load; on the fourth cut it printed the larger common-source current at 7.8 mA at tt and 16.9 mA at ff_hot near 1.17 V, and the smaller at 0.26 to 2.1 mA.
   * - R6
     - If the clock stops when en falls, kr_seq stays in RUN and the class-D stage keeps switching.
     - Power-down invariant at risk
     - en_classd is the registered RUN state ANDed with the raw en. The amplifier and bias steps
       need the clock for 1 us after en falls.
     - ``seq_sim`` stops the clock at the en fall. Rows classd_off_without_clock_high and
       classd_off_without_clock_low (``clock_stop``) at every corner; the testbench fails unless
       the stage was switching when en fell. CI run: MPH and MNL gate drive at most 0.006 V 100 ns after en falls.
   * - R7
     - With vdd up and vddd at 0, a latch-type level shifter keeps whatever state the vdd ramp
       left, and MPH can drive 135 mA into the load.
     - Both invariants at risk
     - kr_lshift has a node pulled low only by vddd, which forces every output off without it.
     - ``powerdown`` ramps vdd with vddd absent and prints device_ua. ``kr_lshift_nocore``
       starts a latch on with vddd absent: outputs off in 1.2 to 1.6 ns over the four crossings
       as well. CI run: at most 0.12 uA summed over the six output devices (ff_hot).
   * - R8
     - With the clock running, 9 to 12 flops draw 2 to 4 uA at ff_hot, which d_cosim does not see.
     - powerdown_current at risk
     - kr_seq gates the clock of every flop outside the synchroniser in OFF, and ``powerdown``
       runs the synthesised netlist on the kit's standard-cell transistors.
     - ``powerdown`` prints idd_ua from both supplies and idd_core_ua. CI run: 0.40 to 1.68 uA after a run, of which vddd carries 0.37 to 1.41 uA.
   * - R9
     - Extracted output arrays and repeated efficiency runs could take CI to 35 to 70 minutes.
     - CI time at risk
     - Output devices with wide fingers, faults aimed at short rows, measured nodes saved only,
       shorter pre-roll.
     - The README records each bench's CPU time from the CI run. The CI run of commit 502ceb1 took 69 minutes and 519 CPU minutes; that of commit 3c3576d took 43.1 minutes and 334 CPU minutes with the amplifier rows; that of commit 296e04e took 35.5 minutes and 278 CPU minutes on 8 cores here and 110 minutes on CI's own machine, over the 30-minute aim (open). burst and wake restore ngspice's default trtol for the XSPICE parts with a 2 ns step, and eff runs at twice the default trtol. Magic's extraction of kr_amp has one transistor a finger (4.4 times the ripple run time); the project's extraction merges them back and takes 1.3 times, and every whole-circuit bench runs it (D1).
   * - R10
     - lx swings past both rails in every dead time.
     - Recorded, now a row
     - The Schottky clamp (A1).
     - Rows on lx_min_v and lx_above_vdd_v in ``eff`` and ``ripple`` (C5).
   * - S1
     - Above 1.3 V a bare follower sinks the ripple current, with too little gm.
     - Misses ripple
     - Each follower's drain drives both common-source devices.
     - Rows zout_5mhz_ripple_current and amp_phase_margin_ripple_current. CI run: 84.3 to 88.5 deg and at most 0.76 Ohm at all 36 points.
   * - S2
     - At 1.2 V both followers, both common-source devices and the selector act, and no bench
       ran there.
     - Stability at a permitted output unchecked
     - Project rows for zout and pm at 1.2 V, and the ``step`` testbench.
     - CI run: zout at 1.2 V at most 0.13 Ohm at 5 MHz, phase margin at least 84.7 deg, ringing after the steps at most 0.04 mV.

First-cut review
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last result
   * - C1
     - The logic bridge had an undefined band between its thresholds, so Icarus counted two
       rising edges for each clock edge and kr_seq stepped at twice its speed (0.5 and 1.0 us).
     - Hides wake-up and hold-lead faults
     - One threshold at vddd/2.
     - Rows bias_to_amp_step (0.9 to 1.1 us) and amp_to_classd_step (1.9 to 2.1 us) on
       ``wake``. CI run: 1.000 and 2.000 us at every corner.
   * - C2
     - Every bench fed the die from ideal supplies, so nothing limited di/dt.
     - Bench conditions
     - ``board_package``: two bond wires of 1 nH and 50 mOhm on vdd, gnd, pvdd, pgnd, lx and
       vout, one on vddd, vin, en, clk and rst_n, 1 pF of pad capacitance on each signal pin,
       damped on-die decoupling on pvdd (500 pF, 1.4 Ohm), vdd (200 pF, 2.2 Ohm) and vddd
       (23 pF, 6.6 Ohm). Every whole-circuit bench uses it and starts after a supply ramp and
       pre-roll.
     - ``ripple`` prints the swing of both die grounds; rows die_supply_start and
       die_power_supply_start hold the die supplies in the first microsecond. CI run: die pgnd swings 44 to 63 mV at 1.5 V, the analog ground 3.9 to 6.8 mV (D1); die vdd and pvdd peak at most 0.034 V above their supply.
   * - C3
     - No cell carried an estimated wire load.
     - Bench conditions
     - Estimates, marked as such, on the nets listed in the README. kr_amp is drawn instead
       (layout/kr_amp.py), so it carries no estimates.
     - Read in the cell files. ``scripts/extract_kr_amp.py`` merges Magic's fingers into the
       schematic's devices, which takes the whole-circuit ripple run from 4.4 to 1.3 times the
       schematic's run time, and every whole-circuit bench runs that extraction (D1).
   * - C4
     - eff, ripple and quiescent drove the enables through 50 Ohm, and bias_start drove ideal en
       and enb.
     - Bench conditions
     - Every kr_core bench drives the enables through 2 kOhm with 0.2 ns edges
       (``board_cell_output``), and ``bias_start`` drives kr_bias from a kr_lshift.
     - Read in the decks. ``bias_start`` CI run: 0.16 to 0.26 us.
   * - C5
     - On an MPH turn-off edge at ff_hot MNL conducted in reverse only late, lx fell to -1.5 to
       -1.8 V, and the run stopped with "timestep too small".
     - Blocks ss_hot and ff_hot
     - Six 10 x 10 schottky_nbl1 units from pgnd to lx (120 mA at -0.65 V). No solver option was
       added.
     - Rows lx_undershoot and lx_overshoot in ``eff`` and ``ripple``; ``kr_classd_enfall``
       drops en with 124 to 167 mA in the coil: lx stays within -0.75 V and vdd - 0.08 V at
       eight corners. CI run: lx between -0.63 V and vdd - 0.01 V in eff and ripple at every corner; the efficiency runs at ss_hot and ff_hot, which stopped in the first cut, now give 68.6 and 63.2%.
   * - C6
     - Each rising lx edge put +205 to +225 mV for 0.3 ns on vout through the winding
       capacitance, so the last band entry was the last edge of the record.
     - Misses wake_up
     - MPH's last driver stage is weak and a 6 pF Miller capacitor sets the lx slew, so both lx
       edges take 1.6 to 3.7 ns. An MPH off detector and gate hold keep break-before-make.
     - Row ripple_peak (at most 24 mV at the 25 Ohm node); ``kr_classd_switch``: spikes
       under 3.3 mV at eight corners. CI run: ripple_peak 28.9 to 49.2 mV, now set by the amplifier (C12, open).
   * - C7
     - vbn and vbp floated in the disabled amplifier and a crowbar drew 150 uA at ss_cold; other
       nodes floated in kr_amp, kr_classd and kr_comp.
     - powerdown_current met by luck
     - Every internal node of kr_classd, kr_sense, kr_comp and kr_bias is driven to a rail in
       power-down. In kr_amp vbn is held low and vbp high, which turns the class-AB pair off, the
       fast bias lines bhp and bhn are held at their off rails, and the interlock ties n2 to
       psf_on, at ground.
     - ``powerdown`` runs the bias and the amplifier, disables them and fails unless two
       windows agree within 10%; row powerdown_current_every_corner. ``kr_sense_powerdown``
       checks 56 nodes. CI run: 0.54, 0.40, 0.45 and 1.68 uA at tt, ss_cold, ss_hot and ff_hot, the two windows within 6.5%.
   * - C8
     - zout and pm at ss read 7 Ohm because the sink drew the full load from t = 0 and parked the
       loop in the wrong follower regime. Near 1.3 V at ss_hot the NMOS loop delivered only 51
       to 58 mA.
     - Misjudged rows, and a headroom fault
     - The sink ramps in after the amplifier holds. MPCS is 3000 um, so the NMOS loop alone
       sources 60 mA at 1.5 V at ss_hot (D13).
     - ``zout`` and ``pm`` fail when the mean of vout is more than 2% from vset. CI run: zout at 5 MHz 0.06 to 0.18 Ohm and margin 84.5 to 88.4 deg at every corner and set point; row amp_holds_60ma_mismatch_ss_hot at most 1.08%. Sinking 40 mA at 1.2 V stays open under local_loop_stability.
   * - C9
     - The follower gate spacing was 0.20 V short, so MPCS and MNCS idled at 10 to 60 uA between
       1.1 and 1.3 V.
     - Overlap unstable at risk
     - Open in the product. The second, third and fourth amplifier cuts (commits 0f46eba,
       22c9a67 and 36f7ca0) set each follower gate one Vgs from drive through a same-type replica
       of the follower.
     - Rows overlap_idle_pcs and overlap_idle_ncs (``amp_idle``, 1 to 4 mA at 1.2 V, no load) at every corner and over 10 mismatch samples; CI run: see the README. Second cut: 0.25 to 2.86 mA against 1 mA. Third cut: 1.04 to 3.52 mA against 2 mA, with 8.78 mA of whole-circuit quiescent current. Fourth cut (extracted, work-tree sign-off run before commit): 0.37 to 3.13 mA at the corners and 0.89 to 1.83 mA over 10 samples, low at ss_cold because the replica sources follow vdd and one runs in triode there. Open.
   * - C10
     - SW1 opening removed the 1 mA reference and the follower at once, a 0.35 to 0.52 V glitch.
     - Output glitch at every hand-over
     - Open in the product. The second cut keeps the 1 mA reference on each follower drain and
       opens only the drain switch. The third and fourth cuts steer the unused slice (to a rail,
       then into out), hold a switched-out drain with a keeper diode and drive the switch gates
       at 2.5 uA.
     - Row handover_glitch (at most 30 mV) and the threshold rows on ``amp_handover``, which ramps vin through both thresholds and back, at every corner and over 10 mismatch samples; CI run: see the README. Second cut: 14.3 to 32.8 mV. Third cut: 11.7 to 14.7 mV. Fourth cut: 8.5 to 15.1 mV on the schematic (``kr_amp_handover``), but 32.6 to 41.9 mV extracted. Open.
   * - C11
     - The local loops were never measured, and one rang at 330 MHz at ff_hot and 2.3 V.
     - Oscillation
     - Open in the product. The third and fourth cuts put 4 pF from each common-source gate to
       out and 9.6 pF between the two gates, in place of the RC to the rails.
     - Row local_loop_stability (``amp_local``: ``scripts/amp_local.py`` takes the drains of MNSF and MPSF out of the netlist under test and breaks each loop there by double injection, -40 mA to the 25 Ohm load current at 0.5, 1.2, 1.5 and 2.3 V); CI run: see the README. With the fourth cut's Miller caps at 10 x 10 um the bench reads -43 deg. Second cut: 29.1 to 32.8 deg. Third cut: 43.9 to 48.1 deg. Fourth cut, schematic, up to +92 mA at every set point: 40.5 to 43.2 deg; extracted, sourcing up to the load current: 50.1 deg at tt. Wider drain switches with a 19.2 pF coupling capacitor reached 47.3 deg at ss_cold but raised the ripple peak at tt to 24.6 mV. Open.
   * - C12
     - Each high-side turn-on added a +35 mV bump, because MPCS's gate moved only through the
       class-AB pair.
     - Misses ripple_peak
     - Open. In the second cut the coupling capacitor of C11 moves the far gate, but its lower
       crossover doubled the ripple at tt (57 mV peak). The third cut runs the followers at
       2 mA and the class-AB pair at 800 uA (19.4 mV at tt, 35.0 mV at ss_hot, schematic). The
       fourth cut spends less idle current and gives 23.1, 23.6, 36.1 and 24.8 mV at tt,
       ss_cold, ss_hot and ff_hot extracted, but fails the bandwidth, impedance, margin and
       power-down rows there, so none of the three is taken in.
     - Row ripple_peak. CI run: see the README (open, three recorded attempts).
   * - C13
     - The step bench's ringing is the coil resonating with the off-state lx capacitance, driven
       by the starved overlap (C9).
     - Misattributed
     - The comment now says so; the cure is C9.
     - Row amp_step_ringing_overlap. CI run: 0 to 0.04 mV at the four corners.
   * - C14
     - The sense replicas were MPCS/133, MNCS/160, MNSF/75 and MPSF/67, their drains sat far
       from vout, and the follower replicas were not switched.
     - Ratio error moves efficiency
     - Replicas of 1/100 in fingers (the followers through 10:3 and 5:2 finger-ratio mirrors),
       drains held at vout by flipped followers, cascoded mirrors, follower replicas switched
       with their followers.
     - Rows sense_ratio and sense_ratio_mismatch (``kr_sense_ratio``). CI run: 1.7 to 3.5% over the corners and 1.6 to 3.9% over 10 mismatch samples at tt.
   * - C15
     - A wrapped phase read as margin, a band exit read as wake-up, a ringing figure passed with
       the amplifier off, and a bandwidth normalised to 1 MHz passed a 2.8 MHz pole.
     - Four benches could pass a broken circuit
     - ``scripts/measure.py`` computes every figure that needs more than one measure from the
       waveforms each run writes in its own folder: the phase is unwrapped from a low tone that
       must read as a regulating loop, the band must hold to the end of the record, the output
       must sit at its set point before a step, the bandwidth is taken against the DC gain, and
       every small-signal record fails with more than 2 mV rms outside its tones.
     - ``tests/test_measure.py``: the four cases fail, with known answers and garbled inputs.
   * - C16
     - kr_bias's output-current regulator had no stability bench.
     - Stability unshown
     - ``kr_bias_loop`` breaks the loop between tap and fb and fails on a margin outside 0 to
       180 deg.
     - Row bias_regulator_phase_margin. CI run: 73.4 to 76.7 deg.
   * - C17
     - The review quoted stale figures, the README named its run by date, ``make checks``
       judged nothing, and the INITIAL CONDITION sections set nothing.
     - Records unreliable
     - Figures name the commit of their run, the design checks are rows, ``make checks`` is
       gone, ``scripts/ngrun`` fails when a deck prints no figure, and every switching bench
       sets pwm low by .ic with the coil at 0 A.
     - This page and the README.

Review of the plan's changes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last result
   * - A1
     - With MNL's gate at 0 V its reverse channel leaves lx at -0.86 to -0.93 V at ss, and an
       adaptive turn-on fights break-before-make.
     - Misses the lx limit
     - The Schottky clamp, and no adaptive turn-on.
     - As C5.
   * - A2
     - On-die vout capacitance does not reach the load behind the bond wires.
     - Misses ripple_peak
     - Shaped MPH edges, small vout capacitance, the band judged at the 25 Ohm node.
     - As C6.
   * - A3
     - Shared bond wires ring the analog ground by +-35 to +-66 mV.
     - Misses the wake-up band
     - pvdd and pgnd on their own pins, damped decoupling.
     - ``ripple`` prints die_gnd_swing_mv and die_pgnd_swing_mv. The earlier "analog ground
       under 0.01 mV" was the node-0 fault of D1. ``signoff sim`` of ripple at tt, extracted, with
       the grounds renamed: die ground 6.2 mV, pgnd 59 mV.
   * - A4
     - Starting from .ic under uic rings the package to 6.9 V.
     - Bench conditions
     - Every switching bench ramps the supplies from zero over 100 ns and starts its record after
       a pre-roll (1.2 us in eff and ripple), with pwm low and the coil at 0 A.
     - Rows die_supply_start and die_power_supply_start. CI run: at most 3.634 V on pvdd at ff_hot.
   * - A5
     - An exact 2.0 us lead check fails at half the corners.
     - Bench fails a good circuit
     - 0.9 to 1.1 us and 1.9 to 2.1 us.
     - As C1.

Review of the drawn first cut
-----------------------------

This review read the ripple and stability waveforms of the drawn first cut at tt, ss_hot and
ff_hot, ran the fourth cut's extracted bandwidth bench again, and ran whole-circuit cases that no
testbench of the project used then (a tracking run on another envelope, a 0.5 to 2.3 V envelope
step, DC outputs with the class-D stage running, and a trial of the whole configuration with
kr_amp's layout key on commit addaa91).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last result
   * - D1
     - Every block named its ground port gnd, which ngspice takes as node 0, so the core's return
       current bypassed the ground bond wires and the die ground swung under 0.01 mV at 1.5 V.
     - Model fault, every whole-circuit figure had an ideal analog ground
     - Every ground port and device terminal is vss, tied to die_gnd by the benches.
     - ``ripple`` prints die_gnd_swing_mv. CI run, extracted: 3.9 to 6.8 mV at the four corners
       (was under 0.01 mV). Every whole-circuit row was run again there; see the README.
   * - D2
     - At 1.5 V only g_ncs is in the serving MPSF loop, and MPCS follows through the 100 uA
       class-AB pair at about 26 mV/ns. Each ripple cycle dips -24.5 mV (tt) and -47.4 mV (ss_hot)
       at the sink-to-source crossover and lags +23.7 and +31.1 mV after the high-side turn-on.
     - Misses ripple_peak, hence wake_up
     - Fifth cut: the serving follower drives both common-source gates through a class-AB cross
       drive of at least 1.2 mA (E1).
     - Row ripple_peak at every corner (open, fifth cut).
   * - D3
     - The MPSF local loop oscillates at 386 to 401 MHz in zout at ff_hot, 2.3 V, sinking 20 mA
       (amp_local -8.4 deg at 449 MHz), and has 3.9 deg at ff_hot, 1.5 V with no load.
     - Oscillation
     - Fifth cut: Miller capacitors from each common-source gate to out, 300 uA follower-gate
       level shifters.
     - Row local_loop_stability (open, fifth cut).
   * - D4
     - The winding capacitance alone puts +16.3, +10.5 and +20.9 mV on the 25 Ohm node at each
       rising lx edge (tt, ss_hot, ff_hot) and -14.2, -9.1 and -17.2 mV at each falling edge. The
       steady inductive part is only 5 to 9 mV, so the pending reason of ripple_peak named the
       wrong cause.
     - Misses ripple_peak, record wrong
     - The pending reasons of ripple_peak and wake_up give the parts. Fifth cut: MPH's turn-on
       slowed to 5 to 6 ns.
     - Row ripple_peak, both signs (open, fifth cut). The run of D7 found the rising excursion in
       the whole circuit set by the amplifier's lag rather than by the winding capacitance (44.6
       mV at tt with the winding capacitance taken out), so the slower MPH turn-on is weighed
       against D2's fix in the fifth cut.
   * - D5
     - The fourth cut's 2.5 uA hand-over switch drivers take about 0.4 us, so extracted its
       start-up hand-over ran 0.24 us into the bandwidth record at tt (14.3 mV outside the tones).
     - Voids extracted records
     - Fifth cut: make-before-break hand-over, the incoming side in within a few ns (E3).
     - ``bw``, ``zout`` and ``pm`` extracted at every corner (fifth cut).
   * - D6
     - A held-out envelope at tt left 3 x vin by over 50 mV fifteen times (largest -295 mV for
       5 ns), all with vout between 1.06 and 1.35 V. A 0.5 to 2.3 V envelope step and back
       overshot +196 mV and on the fall stalled near 1.1 V, then fell to 0.13 V.
     - Output glitches up to 0.3 V
     - Fifth cut (E3). ``eff`` now prints the peak tracking error with the loop delay at 100 kHz
       taken out, the delay, the output level at the peak and the rms error in the hand-over band.
     - Row tracking_peak (45 mV) at every corner (open, fifth cut). CI run, extracted: 420, 331,
       354 and 132 mV at tt, ss_cold, ss_hot and ff_hot, each at a level of 1.19 to 1.41 V, with
       a loop delay of 9.3 to 12.6 ns and 21.6 to 33.0 mV rms in the hand-over band. At tt the
       output jumps +420 mV for about 3 ns while lx stays high.
   * - D7
     - ``kr_classd_switch`` reported under 3.3 mV at the load at eight corners, while the whole
       circuit puts 10.5 to 20.9 mV there at each rising lx edge.
     - Testbench hides its fault
     - The testbench loads the stage as the whole circuit does: the coil with its winding
       capacitance, the vout bond pair, the 25 Ohm node, and an amplifier of about 7 nH and
       0.15 Ohm.
     - The rising excursion at the load could not be made to agree: with the 7 nH stand-in
       the testbench read +6.5 mV at tt against +22.0 mV in the whole-circuit ripple run, read
       the same way. The drawn amplifier's output current keeps its ramp for about 2 ns after
       lx rises, and with the winding capacitance taken out of a copy of the ripple testbench the
       excursion grew to 44.6 mV, so the amplifier's lag (D2) sets it, not the winding
       capacitance. No passive stand-in fits both edges, so the testbench now prints no load
       figure, and ripple_peak in the whole circuit judges the excursion.
   * - D8
     - With the class-D stage running at a DC output (tt) the amplifier's mean current is -5.75 mA
       at 0.5 V and +5.38 mA at 2.3 V, because the 12.7 ns loop delay meets slopes that differ
       with vout. It costs up to about 5 mW.
     - Efficiency
     - Fifth cut: comparator and driver delay near 6 ns.
     - ``eff`` prints amp_mean_ma; ``ripple`` will print the amplifier's mean current (fifth cut).
   * - D9
     - ``make test``, the README's test command, stopped at once on a fresh machine with "No
       module named pytest".
     - Set-up
     - ``make test`` makes build/venv with pytest itself, and ``.ci/run`` calls it.
     - ``bash .ci/run`` and ``make test`` on a clean clone with an empty HOME (CI run).
   * - D10
     - With both power switches off, lx floats and the coil rings with about 15 pF at 26 to
       29 MHz, Q of a few hundred. In the layout-key trial bw at three corners and zout and pm at
       1.5 V carried 2.0 to 4.3 mV rms outside their tones and gave no value.
     - Voids extracted bw, zout and pm
     - A transmission gate with about 400 Ohm of rppd joins lx to vout in kr_classd while the
       stage is off. It turns on only once en is low, MPH is held off and MNL's gate is low, and
       both driver chains are enabled only after it is off.
     - ``bw``, ``zout`` and ``pm`` refuse a record with more than 2 mV outside its tones. CI run,
       extracted: no record at any corner, set point or load was refused. ``signoff sim``
       before it: bw 0.004 to 0.006 mV at the four corners, zout at most 0.75 mV and pm at most
       0.007 mV.
       With the switch held off in a copy, bw at tt is refused again (2.30 mV). ``step`` at tt:
       ringing 1.42 to 0 mV. ``kr_classd_enfall`` at tt: switch off 0.33 ns after en, MNL on
       1.13 ns later.
   * - D11
     - In the same trial zout and pm at ss_hot, 2.3 V parked at 0.99 V, because the NMOS loop
       cannot carry the ramped 92 mA past its hand-over near 1.3 V at ss_hot (C8).
     - Misses zout and pm there
     - MPCS widened to 3000 um and SW1 and SW2 interlocked (D13).
     - Rows zout and pm at 2.3 V, extracted. CI run: met at every corner, at most 0.18 Ohm at
       5 MHz and at least 84.5 deg.
   * - D12
     - Wake-up at ss_cold was recorded as 1.59 us, met, but a ripple valley leaves the band 0.55 us
       past the record's end.
     - Record wrong
     - Recorded as failing.
     - Row wake_up (open, fifth cut).
   * - D13
     - At ss_hot, 3 of 60 mismatch samples parked near 1.36 V, below SW1's threshold.
     - Hold invariant
     - MPCS widened to 3000 um, SW1 and SW2 interlocked, bias lines held in power-down.
     - Row amp_holds_60ma_mismatch_ss_hot. CI run: at most 1.08% (sample 9).

Rows met on the schematic and missed extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the layout key, the CI run misses handover_sw2_in_below_1v2 at tt, ss_cold and ss_hot
(1.202, 1.225 and 1.215 V) and over 10 mismatch samples at tt (1.168 to 1.256 V, five above
1.2 V), which the schematic met before the layout key. The testbench reads vout at the instant
each switch's gate passes mid-swing. A rerun of the ss_hot case on the circuit of commit db0070c,
with its waveform saved, showed vout at 1.191 V 10 ns before SW2 closed against 1.217 V at it, so
the glitch of C10 had begun before the switch's own edge and the row reads the glitch, while the
dividers trip inside their bands. The row stays open for the fifth cut, whose hand-over removes
the glitch. The other threshold rows, which the extracted circuit of commit db0070c missed at
ss_hot or over mismatch, are met since the MPCS mend (D13).

Review of the fifth-cut plan
----------------------------

The plan of the fifth amplifier cut was reviewed by reading, with the cases worked by hand. None of
these is built yet, so each stays open until that cut runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, last result
   * - E1
     - A fixed 0.4 mA mirror (0.6 mA with the pair) slews g_pcs into 10 pF of Miller and 3.8 pF
       of gate at only 29 to 43 mV/ns, no better than the first cut.
     - Misses ripple_peak
     - A class-AB cross drive idling at a few hundred microamperes that delivers at least 1.2 mA,
       with the Miller capacitor chosen together with it.
     - ``amp_local`` will print the gate slew; row ripple_peak at ss_hot (open).
   * - E2
     - With Rg on the die ground, vout = 3 vin - 2 v(die_gnd), and the falling lx spike adds -14
       to -21 mV, so the bound at ss_hot is 33.5 mV and the negative side at ff_hot 26.7 mV.
     - Misses ripple_peak and wake_up
     - Rg and the output references on a quiet sgnd pin, both signs budgeted with 3 mV margin,
       MPH's turn-off slowed where needed.
     - Rows ripple_peak and wake_up (open).
   * - E3
     - A 0.5 to 2.3 V step crosses the hand-over band in about 3 ns while the switches take about
       100 ns, so the only side in service stalls near 1.4 V; on the fall the coil holds vout up.
     - Output glitches, stalls
     - Make before break, triggered from vin; the outgoing side released over about 100 ns once
       the incoming follower carries its bias; a starved follower drives no cross current.
     - A large-step testbench at every corner and row tracking_peak (open).
   * - E4
     - The cut asked for 1 to 2 mA in each common-source device at 1.25 V while the minimum
       selector held the smaller under 0.5 mA, so the idle steps at 1.3 V.
     - Idle current, glitches
     - One idle law over the whole range.
     - ``amp_idle`` and ``amp_handover`` over the overlap (open).
   * - E5
     - The added currents take the quiescent current to about 7.1 mA, and with the edge shaping
       efficiency to about 61% at tt and 57.5 to 59% at ff_hot.
     - Efficiency
     - Budget from the measured 66.6% at 5.71 mA, comparator and driver delay halved, the
       stretch weighed against each current.
     - Rows efficiency and efficiency_stretch, extracted (open).

Crossed corners
---------------

Each block's shortest testbench was run once, outside CI, at four crossings that the supply and
temperature ranges allow: ff_hot_low (ff, 3.0 V, 85 C), ff_cold (ff, 3.6 V, -20 C),
ss_cold_rcfast (ss transistors with fast passives, 3.0 V, -20 C) and ff_hot_rcslow (ff
transistors with slow passives, 3.6 V, 85 C). ``scripts/ngrun`` knows them by those names.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Testbench
     - Result at the four crossings
   * - ``kr_classd_switch``
     - The falling dead time was 0.94 ns at ff_cold, below the 1 ns that break-before-make must
       give, because the MPH off detector fired on the Miller plateau there. Mended (see the log of
       design failures); now 1.91 ns at ff_cold and 1.50 to 4.14 ns for both dead times
       over the eight corners.
   * - ``kr_classd_enfall``
     - lx between -0.75 V and 3.52 V with 132 to 167 mA in the coil at en fall. With the coil
       damping switch (D10), run again at the four crossings: the switch is off 0.26 to 0.37 ns
       after en rises and 0.87 to 1.30 ns before MNL conducts, lx stays between -0.75 and 3.52 V,
       and the load moves -35 mV (ff_cold) to +22 mV when the switch joins lx to vout after the
       en fall; no row holds that step.
   * - ``kr_lshift_switch``, ``kr_lshift_nocore``
     - Delays 1.1 to 4.9 ns; outputs forced off 1.2 to 1.6 ns after vddd is lost.
   * - ``kr_bias_start``, ``kr_bias_loop``
     - Start-up 0.14 to 0.20 us; regulator margin 72.3 to 75.9 deg.
   * - ``kr_sense_ratio``
     - Worst ratio error 1.7 to 3.4%.
   * - ``kr_comp_trip``
     - In the first matching design the rising trip was 390 uA at ff_cold, 11% over Ith1 + Ith2.
       With the matched thresholds the trips are 358 to 364 uA and 93.5 to 94.4 uA at all eight
       corners. With the replica bias of the compare node the falling trip is 95.3 to 96.0 uA at
       the four crossings.
   * - ``kr_amp_zout``
     - kr_amp's schematic alone, closed loop, DC load on a ramped sink: output impedance at
       5 MHz 0.05 to 0.16 Ohm at 0.5, 1.5 and 2.3 V, output within 1.1% of its set point, and
       the hand-over switches in their expected states.
