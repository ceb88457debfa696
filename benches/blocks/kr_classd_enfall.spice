* kr_classd lx excursion when en falls with full coil current, power-down hold with pwm still toggling, and the coil damping switch when en rises again
.include corner.spice
.include $ROOT/spice/kr_classd.spice
.include $ROOT/benches/board.spice

* Amplifier level in the starting operating point. The coil then carries 124 mA (ss_hot) to 153 mA
* (ff_hot) when en falls.
.param vstart={-0.14*1.6}

* BOARD SUPPLIES
vsupply vdd 0 {vdd}

* PACKAGE
* The pairs of board_package that the stage uses
xvdd vdd die_vdd board_bondpair
xgnd 0 die_gnd board_bondpair
xpvdd vdd die_pvdd board_bondpair
xpgnd 0 die_pgnd board_bondpair
xlx lx_pin lx board_bondpair
xvout vout die_vout board_bondpair

* ENABLES
* Level-shifter output stand-in. en falls at 80 ns, late in a high phase, where the coil carries
* its largest current. It rises again at 430 ns with pwm low, so MNL, whose chain is the faster,
* turns on first, for the coil damping switch's turn-off.
ven_source en_source 0 pwl(0 {vdd} 80n {vdd} 81n 0 430n 0 431n {vdd})
ren en_source en_drive 50
xmenn enb en_drive die_gnd die_gnd sg13_hv_nmos w=4u l=0.45u
xmenp enb en_drive die_vdd die_vdd sg13_hv_pmos w=8u l=0.45u
xmebn en enb die_gnd die_gnd sg13_hv_nmos w=4u l=0.45u
xmebp en enb die_vdd die_vdd sg13_hv_pmos w=8u l=0.45u

* PWM SOURCE
* High 10 to 40 ns and from 55 ns, then toggling every 40 ns after 100 ns while the stage is off,
* and low from 421 ns
vpulse pulse 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0 55n 0 56n {vdd}
+ 100n {vdd} 101n 0 140n 0 141n {vdd} 180n {vdd} 181n 0 220n 0 221n {vdd} 260n {vdd} 261n 0
+ 300n 0 301n {vdd} 340n {vdd} 341n 0 380n 0 381n {vdd} 420n {vdd} 421n 0)
rpulse pulse drive 50
xmin pwm_inverse drive die_gnd die_gnd sg13_hv_nmos w=2u l=0.45u
xmip pwm_inverse drive die_vdd die_vdd sg13_hv_pmos w=4u l=0.45u
xmon pwm pwm_inverse die_gnd die_gnd sg13_hv_nmos w=4u l=0.45u
xmop pwm pwm_inverse die_vdd die_vdd sg13_hv_pmos w=8u l=0.45u

* DEVICE UNDER TEST
xstage die_vdd die_gnd die_pvdd die_pgnd en pwm lx die_vout kr_classd

* COIL AND LOAD
vcoil lx_pin lx_board 0
xcoil lx_board vout board_inductor
xload vout 0 board_load

* AMPLIFIER
* Holds the output at 1.5 V and, above its loop crossover, looks like the 20 nH of the ripple budget.
* It starts at vstart and steps to 1.5 V at 1 ns.
vamp amp_source 0 pwl(0 {vstart} 1n {vstart} 2n 1.5)
lamp amp_source amp_mid 20n
ramp amp_mid die_vout 0.3
camp die_vout die_gnd 5p ; output devices and wiring

* START
* No uic. The operating point of this deck, with pwm low and the amplifier at vstart, sets every
* bond-wire current, the coil current and every capacitor voltage.

.tran 0.02n 450n
.save v(die_vdd) v(die_gnd) v(pwm) v(en) v(lx) v(vout) v(die_pvdd) v(die_pgnd) i(vcoil)
.save v(xstage.gate_high) v(xstage.gate_low) v(xstage.xmid) v(xstage.ymid) v(xstage.amid) v(xstage.emid)
.save v(xstage.rmid) v(xstage.high_request) v(xstage.low_request) v(xstage.high1) v(xstage.high2)
.save v(xstage.high3) v(xstage.sense) v(xstage.high_off) v(xstage.hold) v(xstage.low1) v(xstage.low2)
.save v(xstage.low3) v(xstage.held) v(xstage.damp_n) v(xstage.damp_p) v(xstage.en_q) v(xstage.enb_q)
.save v(xstage.scn) v(xstage.sap1) v(xstage.sap2) v(xstage.damp_mid)

.control
run
let supply = v(die_vdd)[0]
let half = supply/2
let low10 = 0.1*supply
let high90 = 0.9*supply
let failed = 0

* EDGES
* pwm falls near 41 ns and rises near 56 ns, and en falls near 81 ns. Each time starts negative,
* so a measure that fails is caught below.
let rise10 = -1
let rise90 = -1
let fall90 = -1
let fall10 = -1
let off90 = -1
let off10 = -1
let lx_rise = -1
let lx_fall = -1
let lx_off = -1
meas tran fall90 when v(lx)=high90 fall=1 from=35n
meas tran fall10 when v(lx)=low10 fall=1 from=35n
meas tran lx_fall when v(lx)=half fall=1 from=35n
meas tran rise10 when v(lx)=low10 rise=1 from=50n
meas tran rise90 when v(lx)=high90 rise=1 from=50n
meas tran lx_rise when v(lx)=half rise=1 from=50n
meas tran off90 when v(lx)=high90 fall=1 from=78n
meas tran off10 when v(lx)=low10 fall=1 from=78n
meas tran lx_off when v(lx)=half fall=1 from=78n
let times = vector(9)
let times[0] = rise10
let times[1] = rise90
let times[2] = fall90
let times[3] = fall10
let times[4] = off90
let times[5] = off10
let times[6] = lx_rise
let times[7] = lx_fall
let times[8] = lx_off
if vecmin(times) < 0
  echo "error: an lx edge was not found"
  let failed = 1
end
if lx_fall > 50e-9
  echo "error: lx did not fall with pwm"
  let failed = 1
end
if lx_rise > 70e-9
  echo "error: lx did not rise with pwm"
  let failed = 1
end
if lx_off > 95e-9
  echo "error: lx did not fall with en"
  let failed = 1
end

let value = (rise90-rise10)*1e9
echo "lx_rise_ns = $&value"
let value = (fall10-fall90)*1e9
echo "lx_fall_ns = $&value"
let value = (off10-off90)*1e9
echo "lx_off_fall_ns = $&value"
meas tran coil_at_off find i(vcoil) at=$&lx_off
let value = coil_at_off*1e3
echo "coil_at_off_ma = $&value"

* LOAD SPIKES
* Overshoot of the 25 Ohm node past the level it settles at 6 to 12 ns after each lx edge, upward
* for the rising edge and downward for the falling ones
let start = lx_rise-3e-9
let stop = lx_rise+4e-9
let settle = lx_rise+6e-9
let settled = lx_rise+12e-9
meas tran load_top max v(vout) from=$&start to=$&stop
meas tran load_level avg v(vout) from=$&settle to=$&settled
let value = (load_top-load_level)*1e3
echo "spike_rise_mv = $&value"
let start = lx_fall-3e-9
let stop = lx_fall+4e-9
let settle = lx_fall+6e-9
let settled = lx_fall+12e-9
meas tran load_bottom min v(vout) from=$&start to=$&stop
meas tran load_level avg v(vout) from=$&settle to=$&settled
let value = (load_bottom-load_level)*1e3
echo "spike_fall_mv = $&value"
let start = lx_off-3e-9
let stop = lx_off+4e-9
let settle = lx_off+6e-9
let settled = lx_off+12e-9
meas tran load_bottom min v(vout) from=$&start to=$&stop
meas tran load_level avg v(vout) from=$&settle to=$&settled
let value = (load_bottom-load_level)*1e3
echo "spike_off_mv = $&value"

* LX AND DIE SUPPLIES
meas tran lx_min min v(lx) from=5n to=420n
meas tran lx_max max v(lx) from=5n to=420n
meas tran pgnd_min min v(die_pgnd) from=5n to=420n
meas tran pgnd_max max v(die_pgnd) from=5n to=420n
meas tran pvdd_min min v(die_pvdd) from=5n to=420n
meas tran pvdd_max max v(die_pvdd) from=5n to=420n
echo "lx_min_v = $&lx_min"
echo "lx_max_v = $&lx_max"
let value = (pgnd_max-pgnd_min)*1e3
echo "pgnd_swing_mv" "=" "$&value"
let value = (pvdd_max-pvdd_min)*1e3
echo "pvdd_swing_mv = $&value"

* POWER-DOWN HOLD
* From 100 ns pwm toggles with the stage off. MPH's gate must stay at pvdd and MNL's at pgnd.
let high_gap = v(die_pvdd)-v(xstage.gate_high)
let low_gap = v(xstage.gate_low)-v(die_pgnd)
meas tran high_gap_max max high_gap from=100n to=420n
meas tran low_gap_max max low_gap from=100n to=420n
let value = high_gap_max*1e3
echo "pd_gate_high_drop_mv = $&value"
let value = low_gap_max*1e3
echo "pd_gate_low_rise_mv = $&value"

* Every internal node sits on a rail of its own domain, with pwm low (350 to 378 ns) and high
* (385 to 418 ns). worst is the largest distance of any node from its nearer rail.
let worst = 0*time
foreach node xmid ymid high_request low_request en_q enb_q scn
  let below = abs(v(xstage.$node)-v(die_gnd))
  let above = abs(v(die_vdd)-v(xstage.$node))
  let gap = (below+above-abs(below-above))/2
  let worst = (worst+gap+abs(worst-gap))/2
end
foreach node amid emid rmid high1 high2 high3 sense high_off hold held low1 low2 low3 gate_high gate_low damp_n damp_p sap1 sap2
  let below = abs(v(xstage.$node)-v(die_pgnd))
  let above = abs(v(die_pvdd)-v(xstage.$node))
  let gap = (below+above-abs(below-above))/2
  let worst = (worst+gap+abs(worst-gap))/2
end
meas tran worst_pwm_low max worst from=350n to=378n
meas tran worst_pwm_high max worst from=385n to=418n
let value = worst_pwm_low*1e3
echo "pd_node_error_low_mv = $&value"
let value = worst_pwm_high*1e3
echo "pd_node_error_high_mv = $&value"

* COIL DAMPING SWITCH AT THE EN RISE
* The switch is off once its NMOS gate is below 10% and its PMOS gate above 90% of vdd. MNL first
* conducts when its gate passes 0.3 V. damp_lead_ns is the time between the two and must be positive.
let en_on = -1
let damp_n_off = -1
let damp_p_off = -1
let mnl_on = -1
meas tran en_on when v(en)=half rise=1 from=425n
meas tran damp_n_off when v(xstage.damp_n)=low10 fall=1 from=425n
meas tran damp_p_off when v(xstage.damp_p)=high90 rise=1 from=425n
meas tran mnl_on when v(xstage.gate_low)=0.3 rise=1 from=425n
let times = vector(4)
let times[0] = en_on
let times[1] = damp_n_off
let times[2] = damp_p_off
let times[3] = mnl_on
if vecmin(times) < 0
  echo "error: an edge at the en rise was not found"
  let failed = 1
end
let damp_off = damp_n_off
if damp_p_off > damp_off
  let damp_off = damp_p_off
end
let value = (damp_off-en_on)*1e9
echo "damp_off_ns = $&value"
let value = (mnl_on-damp_off)*1e9
echo "damp_lead_ns = $&value"
if mnl_on < damp_off
  echo "error: MNL conducts before the damping switch is off"
  let failed = 1
end
if failed > 0
  quit 1
end
.endc
.end
