* kr_comp and kr_classd delay from an isense step to the lx edge
.include corner.spice
.include $ROOT/spice/kr_comp.spice
.include $ROOT/spice/kr_classd.spice
.include $ROOT/benches/board.spice

* SUPPLIES AND ENABLES
vsupply vdd 0 {vdd}
* Both blocks start disabled and are enabled at 20 ns, with pwm low before the first step
ven en_source 0 pwl(0 0 20n 0 21n {vdd})
venb enb_source 0 pwl(0 {vdd} 20n {vdd} 21n 0)
ren en_source en 50
renb enb_source enb 50

* BIAS
iib vdd ib dc 20u

* SENSE MIRROR
* isense stays at zero until the thresholds are up, which sets pwm low, and then rests at Ioff.
* Steps of 100 uA past each threshold follow, with 1 ns edges.
iref mirror 0 pwl(0 0 40n 0 45n 225u 60n 225u 61n 450u 110n 450u 111n 0)
xmref mirror mirror vdd vdd sg13_hv_pmos w=80u l=1u ng=8
xmout sense_out mirror vdd vdd sg13_hv_pmos w=80u l=1u ng=8
vsense sense_out isense 0

* DEVICES UNDER TEST
* The class-D stage has its own supply pins, which reach the bench supply through their bond
* wires, and lx leaves through its own pair.
xcomp vdd 0 en enb ib isense pwm kr_comp
xdrive vdd 0 pvdd_die pgnd_die en pwm lx vout kr_classd
xpvdd vdd pvdd_die board_bondpair
xpgnd 0 pgnd_die board_bondpair
xlx lx_board lx board_bondpair

* LOAD
* The amplifier holds vout at 1.5 V. The coil carries 80 mA so that it stays between 20 and
* 100 mA over the run.
xcoil lx_board vout board_inductor
vcoil vout vout_amp 0
vamp vout_amp 0 1.5

* START
* The run starts from the operating point with both blocks disabled. isetup carries the coil
* current in that operating point and hands it to the low-side diodes in the first 10 ns, so
* the package, decoupling and bias nodes start consistent, unlike a start under uic.
isetup vout lx pwl(0 80m 5n 80m 10n 0)

.option method=gear reltol=1e-4
.tran 5p 160n
.save v(vdd) v(pwm) v(lx) i(vsense) i(vcoil)

.control
run
let half = v(vdd)[0]/2

* A failed measure leaves its vector at the -1 set here.
let in_rise = -1
let pwm_rise = -1
let lx_rise = -1
let in_fall = -1
let pwm_fall = -1
let lx_fall = -1

meas tran in_rise when i(vsense)=350u rise=1 from=50n
meas tran pwm_rise when v(pwm)=half rise=1 from=50n
meas tran lx_rise when v(lx)=half rise=1 from=50n
meas tran in_fall when i(vsense)=100u fall=1 from=100n
meas tran pwm_fall when v(pwm)=half fall=1 from=100n
meas tran lx_fall when v(lx)=half fall=1 from=100n

* An lx crossing more than 30 ns after pwm is the coil ringing once its current has run out,
* not a driven edge.
if in_rise > 0 & pwm_rise > in_rise & lx_rise > pwm_rise & lx_rise < pwm_rise + 30n
  let value = (lx_rise-in_rise)*1e9
  echo "delay_rise_ns = $&value"
  let value = (pwm_rise-in_rise)*1e9
  echo "comp_rise_ns = $&value"
else
  echo "error: no rising lx edge after the isense step"
  quit 1
end
if in_fall > 0 & pwm_fall > in_fall & lx_fall > pwm_fall & lx_fall < pwm_fall + 30n
  let value = (lx_fall-in_fall)*1e9
  echo "delay_fall_ns = $&value"
  let value = (pwm_fall-in_fall)*1e9
  echo "comp_fall_ns = $&value"
else
  echo "error: no falling lx edge after the isense step"
  quit 1
end

meas tran coil_min min i(vcoil) from=50n to=160n
meas tran coil_max max i(vcoil) from=50n to=160n
let value = coil_min*1e3
echo "coil_min_ma = $&value"
let value = coil_max*1e3
echo "coil_max_ma = $&value"
if coil_min < 5m
  echo "error: the coil current fell below 5 mA, so lx was not held by the switches"
  quit 1
end
.endc
.end
