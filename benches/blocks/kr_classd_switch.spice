* kr_classd dead time, delay, lx edges, switching energy and on-resistance at 10 MHz, with package and coil
.include corner.spice
.include $ROOT/spice/kr_classd.spice
.include $ROOT/benches/board.spice

.param period=100n
.param load=60m
* Duty that holds the inductor current near 30 to 80 mA, allowing 1.4 Ohm of path resistance
.param duty={(1.5+load*1.4)/vdd}
* Amplifier level in the starting operating point, so the low-side path (1.45 Ohm with the
* amplifier stand-in) carries about 40 mA
.param vstart={-0.043*1.45}

* BOARD SUPPLIES
vsupply vdd 0 {vdd}
vloaded vdd pvdd_loaded 0
vidle vdd pvdd_idle 0

* PACKAGE
* The pairs of board_package, drawn one by one so that each stage's pvdd current can be measured
xvdd vdd die_vdd board_bondpair
xgnd 0 die_gnd board_bondpair
xpvdd pvdd_loaded die_pvdd board_bondpair
xpgnd 0 die_pgnd board_bondpair
xlx lx_pin lx board_bondpair
xvout vout die_vout board_bondpair
xpvdd_idle pvdd_idle die_pvdd_idle board_bondpair
xpgnd_idle 0 die_pgnd_idle board_bondpair

* ENABLES
* Level-shifter output stand-in, static on
ven_source en_source 0 {vdd}
ren en_source en_drive 50
xmenn enb en_drive die_gnd die_gnd sg13_hv_nmos w=4u l=0.45u
xmenp enb en_drive die_vdd die_vdd sg13_hv_pmos w=8u l=0.45u
xmebn en enb die_gnd die_gnd sg13_hv_nmos w=4u l=0.45u
xmebp en enb die_vdd die_vdd sg13_hv_pmos w=8u l=0.45u

* PWM SOURCE
* Bench pulse through 50 Ohm into a copy of the kr_comp output inverters
vpulse pulse 0 pulse(0 {vdd} 5n 1n 1n {duty*period-1n} {period})
rpulse pulse drive 50
xmin pwm_inverse drive die_gnd die_gnd sg13_hv_nmos w=2u l=0.45u
xmip pwm_inverse drive die_vdd die_vdd sg13_hv_pmos w=4u l=0.45u
xmon pwm pwm_inverse die_gnd die_gnd sg13_hv_nmos w=4u l=0.45u
xmop pwm pwm_inverse die_vdd die_vdd sg13_hv_pmos w=8u l=0.45u

* DEVICES UNDER TEST
xloaded die_vdd die_gnd die_pvdd die_pgnd en pwm lx die_vout kr_classd
* Same stage with lx open, for the switching energy of drivers and lx capacitance alone. Its input
* gates share the die vdd, so only their pvdd share is counted.
xidle die_vdd die_gnd die_pvdd_idle die_pgnd_idle en pwm lx_idle die_vout kr_classd

* COIL AND LOAD
vcoil lx_pin lx_board 0
xcoil lx_board vout board_inductor
xload vout 0 board_load

* AMPLIFIER
* Holds the die vout at 1.5 V behind the vout bond pair, as 7 nH and 0.15 Ohm. No passive stand-in
* gives the drawn amplifier's lag after each lx edge, which sets the excursion at the 25 Ohm node, so
* this testbench prints no load figure; the whole-circuit ripple testbench judges it.
* It starts at vstart and steps to 1.5 V at 1 ns.
vamp amp_source 0 pwl(0 {vstart} 1n {vstart} 2n 1.5)
lamp amp_source amp_mid 7n
ramp amp_mid die_vout 0.15
camp die_vout die_gnd 5p ; output devices and wiring

* START
* No uic. The operating point of this deck, with pwm low and the amplifier at vstart, sets every
* bond-wire current, the coil current and every capacitor voltage. Two cycles of pre-roll follow and
* the cycle from 205 ns is measured.

.tran 0.02n 310n
.save v(die_vdd) v(pwm) v(lx) v(vout) v(die_pvdd) v(die_pgnd) v(xloaded.gate_high) v(xloaded.gate_low)
.save i(vloaded) i(vidle) i(vcoil) v(lx_board)

.control
run
let supply = v(die_vdd)[0]
let half = supply/2
let high_off = supply-0.6
let low10 = 0.1*supply
let high90 = 0.9*supply
let failed = 0

* EDGES
* The cycle that starts near 200 ns. Each time starts negative, so a measure that fails is caught below.
let low_off = -1
let high_on = -1
let high_stop = -1
let low_on = -1
let pwm_rise = -1
let pwm_fall = -1
let lx_rise = -1
let lx_fall = -1
let rise10 = -1
let rise90 = -1
let fall90 = -1
let fall10 = -1
meas tran pwm_rise when v(pwm)=half rise=1 from=195n
meas tran pwm_fall when v(pwm)=half fall=1 from=$&pwm_rise
meas tran low_off when v(xloaded.gate_low)=0.6 fall=1 from=$&pwm_rise
meas tran high_on when v(xloaded.gate_high)=high_off fall=1 from=$&pwm_rise
meas tran high_stop when v(xloaded.gate_high)=high_off rise=1 from=$&pwm_fall
meas tran low_on when v(xloaded.gate_low)=0.6 rise=1 from=$&pwm_fall
meas tran lx_rise when v(lx)=half rise=1 from=$&pwm_rise
meas tran lx_fall when v(lx)=half fall=1 from=$&pwm_fall
meas tran rise10 when v(lx)=low10 rise=1 from=$&pwm_rise
meas tran rise90 when v(lx)=high90 rise=1 from=$&pwm_rise
meas tran fall90 when v(lx)=high90 fall=1 from=$&pwm_fall
meas tran fall10 when v(lx)=low10 fall=1 from=$&pwm_fall
let times = vector(12)
let times[0] = low_off
let times[1] = high_on
let times[2] = high_stop
let times[3] = low_on
let times[4] = pwm_rise
let times[5] = pwm_fall
let times[6] = lx_rise
let times[7] = lx_fall
let times[8] = rise10
let times[9] = rise90
let times[10] = fall90
let times[11] = fall10
if vecmin(times) < 0
  echo "error: an edge of the measured cycle was not found"
  let failed = 1
end

* DEAD TIME AND DELAY
let value = (high_on-low_off)*1e9
echo "dead_rise_ns = $&value"
let value = (low_on-high_stop)*1e9
echo "dead_fall_ns = $&value"
let value = (lx_rise-pwm_rise)*1e9
echo "delay_rise_ns = $&value"
let value = (lx_fall-pwm_fall)*1e9
echo "delay_fall_ns = $&value"
let value = (rise90-rise10)*1e9
echo "lx_rise_ns = $&value"
let value = (fall10-fall90)*1e9
echo "lx_fall_ns = $&value"

* ENERGY PER CYCLE
let start = pwm_rise-2e-9
let stop = start+100e-9
let delivered = v(lx_board)*i(vcoil)
meas tran charge_loaded integ i(vloaded) from=$&start to=$&stop
meas tran charge_idle integ i(vidle) from=$&start to=$&stop
meas tran energy_out integ delivered from=$&start to=$&stop
let value = supply*charge_idle*1e12
echo "switching_energy_pj = $&value"
let value = (supply*charge_loaded-energy_out)*1e12
echo "loss_energy_pj = $&value"

* ON-RESISTANCE
* Across the die terminals, in the middle of each phase
let mid_high = (pwm_rise+pwm_fall)/2
let mid_low = pwm_fall+(100e-9-(pwm_fall-pwm_rise))/2
let switch_high = v(die_pvdd)-v(lx)
let switch_low = v(die_pgnd)-v(lx)
meas tran drop_high find switch_high at=$&mid_high
meas tran drop_low find switch_low at=$&mid_low
meas tran coil_high find i(vcoil) at=$&mid_high
meas tran coil_low find i(vcoil) at=$&mid_low
let value = drop_high/coil_high
echo "ron_high_ohm = $&value"
let value = drop_low/coil_low
echo "ron_low_ohm = $&value"

* COIL, LX AND DIE SUPPLIES
meas tran coil_min min i(vcoil) from=$&start to=$&stop
meas tran coil_max max i(vcoil) from=$&start to=$&stop
meas tran lx_min min v(lx) from=10n to=310n
meas tran lx_max max v(lx) from=10n to=310n
meas tran pgnd_min min v(die_pgnd) from=$&start to=$&stop
meas tran pgnd_max max v(die_pgnd) from=$&start to=$&stop
meas tran pvdd_min min v(die_pvdd) from=$&start to=$&stop
meas tran pvdd_max max v(die_pvdd) from=$&start to=$&stop
let value = coil_min*1e3
echo "coil_min_ma = $&value"
let value = coil_max*1e3
echo "coil_max_ma = $&value"
echo "lx_min_v = $&lx_min"
echo "lx_max_v = $&lx_max"
let value = (pgnd_max-pgnd_min)*1e3
echo "pgnd_swing_mv" "=" "$&value"
let value = (pvdd_max-pvdd_min)*1e3
echo "pvdd_swing_mv = $&value"
if failed > 0
  quit 1
end
.endc
.end
