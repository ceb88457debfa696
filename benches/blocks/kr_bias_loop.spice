kr_bias regulator loop gain with the loop broken between tap and fb
.include $ROOT/spice/kr_bias.spice

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
venb enb_src 0 0
ren en_src en 50
renb enb_src enb 50

xbias vdd 0 en enb vref ib_amp ib_ampp ib_sense ib_comp tap fb kr_bias_open

* CONSUMER DIODES
xnamp ib_amp ib_amp 0 0 sg13_hv_nmos w=4u l=1u ng=1         ; consumer diode, 20 uA
xnsense ib_sense ib_sense 0 0 sg13_hv_nmos w=4u l=1u ng=1   ; consumer diode, 20 uA
xncomp ib_comp ib_comp 0 0 sg13_hv_nmos w=4u l=1u ng=1      ; consumer diode, 20 uA
xpampp ib_ampp ib_ampp vdd vdd sg13_hv_pmos w=12u l=1u ng=2 ; consumer diode, 20 uA

* LOOP BREAK
* The inductor closes the loop at DC through 1 GH, and the test signal enters fb through 1 GF.
* A copy of the follower and its resistor, biased by a copy of the master diode, gives tap the
* load that fb puts on it in kr_bias.
lbreak tap fb 1G
cbreak fb test 1G
vtest test 0 dc 0 ac 1
xload_follower load_drain tap load_source 0 sg13_hv_nmos w=10u l=2u ng=1
xload_resistor load_source 0 0 rppd w=0.5u l=158u
xload_master load_drain load_drain vdd vdd sg13_hv_pmos w=7u l=2u ng=1

.options reltol=1e-4

.control
op
let follow_mv = v(xbias.follow) * 1e3
let vref_mv = v(vref) * 1e3
echo "follow_mv = $&follow_mv"
echo "vref_mv = $&vref_mv"
* The loop must hold the follower output at vref before its gain means anything.
if abs(follow_mv - vref_mv) > 20
  echo "error: the regulator does not hold follow at vref"
  quit 1
end

ac dec 40 1k 1G
let loop_gain = -v(tap)/v(fb)
let loop_mag = abs(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
let crossover = -1
meas ac crossover when loop_mag=1 fall=1
if crossover < 0
  echo "loop gain never falls through 1"
  quit 1
end
meas ac phase_at_crossover find loop_phase at=$&crossover
meas ac gain_low find loop_mag at=1k
meas ac phase_low find loop_phase at=1k

* The phase is unwrapped from 1 kHz, where negative feedback reads near 0 deg. A margin outside
* 0 to 180 deg means a wrapped or inverted reading.
if abs(phase_low) > 30
  echo "error: loop phase at 1 kHz is $&phase_low deg, not near 0"
  quit 1
end
let pm_deg = 180 + phase_at_crossover
if pm_deg < 0 | pm_deg > 180
  echo "error: phase margin $&pm_deg deg is outside 0 to 180"
  quit 1
end
let crossover_mhz = crossover/1e6
let loop_gain_db = 20*log10(gain_low)
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
