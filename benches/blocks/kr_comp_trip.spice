* kr_comp trip points, step delay, supply current and disable
.include $ROOT/spice/kr_comp.spice
.include $ROOT/spice/kr_classd.spice
.include $ROOT/benches/board.spice

.param tdis=4.5u

* SUPPLIES AND ENABLES
vsupply vdd 0 {vdd}
vcomp vdd vdd_comp 0
ven en_source 0 pwl(0 {vdd} {tdis} {vdd} {tdis+1n} 0)
venb enb_source 0 pwl(0 0 {tdis} 0 {tdis+1n} {vdd})
ren en_source en 50
renb enb_source enb 50
vlow en_low 0 0
vhigh enb_high 0 {vdd}

* BIAS
* Stands in for the kr_bias comparator output
iib vdd ib dc 20u

* SENSE MIRROR
* A PMOS mirror of kit devices, as in kr_sense, carries the bench current into the block
iref mirror 0 pwl(0 0 2u 500u 3u 0 3.2u 0 3.201u 250u 3.5u 250u 3.501u 450u 3.8u 450u 3.801u 200u 4u 200u 4.001u 0 4.2u 0 4.201u 225u)
xmref mirror mirror vdd vdd sg13_hv_pmos w=80u l=1u ng=8
xmout sense_out mirror vdd vdd sg13_hv_pmos w=80u l=1u ng=8
vsense sense_out isense 0

* DEVICE UNDER TEST
xcomp vdd_comp 0 en enb ib isense pwm kr_comp

* LOAD
* The class-D stage is held off so that the slow ramp needs no inductor state. Its input gates
* load pwm exactly as when it runs. Its own supply pins reach the bench supply through their
* bond wires.
xdrive vdd 0 pvdd_die pgnd_die en_low pwm lx out kr_classd
xpvdd vdd pvdd_die board_bondpair
xpgnd 0 pgnd_die board_bondpair
rlx lx out 1
vout out 0 1.5

.option method=gear reltol=1e-4
.tran 0.2n 4.7u
.save v(vdd) v(pwm) i(vsense) i(vcomp)

.control
run
let half = v(vdd)[0]/2

* A failed measure leaves its vector at the -1 set here.
let trip_rise = -1
let trip_fall = -1
let step_in_rise = -1
let step_out_rise = -1
let step_in_fall = -1
let step_out_fall = -1

meas tran trip_rise find i(vsense) when v(pwm)=half rise=1
meas tran trip_fall find i(vsense) when v(pwm)=half fall=1
if trip_rise > 0 & trip_fall > 0
  let value = trip_rise*1e6
  echo "trip_rise_ua = $&value"
  let value = trip_fall*1e6
  echo "trip_fall_ua = $&value"
else
  echo "error: pwm did not both rise and fall on the slow ramp"
  quit 1
end

* step delays, from the input current crossing its threshold to pwm at half supply
meas tran step_in_rise when i(vsense)=350u rise=1 from=3.4u
meas tran step_out_rise when v(pwm)=half rise=1 from=3.4u
meas tran step_in_fall when i(vsense)=100u fall=1 from=3.9u
meas tran step_out_fall when v(pwm)=half fall=1 from=3.9u
if step_in_rise > 0 & step_out_rise > step_in_rise & step_in_fall > 0 & step_out_fall > step_in_fall
  let value = (step_out_rise-step_in_rise)*1e9
  echo "delay_rise_ns = $&value"
  let value = (step_out_fall-step_in_fall)*1e9
  echo "delay_fall_ns = $&value"
else
  echo "error: pwm did not follow the steps"
  quit 1
end

* supply current with isense at Ioff and pwm low
meas tran supply avg i(vcomp) from=4.3u to=4.45u
let value = supply*1e3
echo "supply_ma = $&value"

* disabled with isense still at Ioff
meas tran supply_off avg i(vcomp) from=4.6u to=4.7u
meas tran pwm_off max v(pwm) from=4.6u to=4.7u
let value = supply_off*1e6
echo "supply_off_ua = $&value"
echo "pwm_off_v = $&pwm_off"
.endc
.end
