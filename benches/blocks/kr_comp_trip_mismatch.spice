* kr_comp trip points over mismatch at tt
* Run this deck at tt only. ngrun puts the corner header ahead of everything below, and ngspice
* keeps the first global definition of each device subcircuit, so a mismatch library loaded here
* would be ignored. The kit's mismatch devices are therefore defined inside the wrapper below,
* where they shadow the nominal ones for kr_comp alone. Their model parameters are those of
* mos_tt, and only the draws differ.
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib
.include $ROOT/spice/kr_classd.spice
.include $ROOT/benches/board.spice

* MISMATCH WRAPPER
.subckt comp_mismatch vdd vss en enb ib isense pwm
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod_mismatch.lib
.include $ROOT/spice/kr_comp.spice
xcomp vdd vss en enb ib isense pwm kr_comp
.ends comp_mismatch

* SUPPLIES AND ENABLES
vsupply vdd 0 {vdd}
vcomp vdd vdd_comp 0
ven en_source 0 {vdd}
venb enb_source 0 0
ren en_source en 50
renb enb_source enb 50
vlow en_low 0 0
vhigh enb_high 0 {vdd}

* BIAS
iib vdd ib dc 20u

* SENSE MIRROR
* The slow ramp of kr_comp_trip, up to 500 uA and back to zero
iref mirror 0 pwl(0 0 2u 500u 3u 0)
xmref mirror mirror vdd vdd sg13_hv_pmos w=80u l=1u ng=8
xmout sense_out mirror vdd vdd sg13_hv_pmos w=80u l=1u ng=8
vsense sense_out isense 0

* DEVICE UNDER TEST
xcomp vdd_comp 0 en enb ib isense pwm comp_mismatch

* LOAD
xdrive vdd 0 pvdd_die pgnd_die en_low pwm lx out kr_classd
xpvdd vdd pvdd_die board_bondpair
xpgnd 0 pgnd_die board_bondpair
rlx lx out 1
vout out 0 1.5

.option method=gear reltol=1e-4
.save v(vdd) v(pwm) i(vsense)

.control
set failures = 0
set sum_rise = 0
set sum_fall = 0
set square_rise = 0
set square_fall = 0
set outside = 0

* SAMPLES
foreach seed 1 2 3 4 5 6 7 8 9 10
  setseed $seed
  reset
  tran 0.2n 3u
  let half = v(vdd)[0]/2
  let trip_rise = -1
  let trip_fall = -1
  meas tran trip_rise find i(vsense) when v(pwm)=half rise=1
  meas tran trip_fall find i(vsense) when v(pwm)=half fall=1
  if trip_rise > 0 & trip_fall > 0
    let rise_ua = trip_rise*1e6
    let fall_ua = trip_fall*1e6
    echo "trip_rise_ua_s$seed = $&rise_ua"
    echo "trip_fall_ua_s$seed = $&fall_ua"
    let total = $sum_rise + (rise_ua - 350)
    set sum_rise = "$&total"
    let total = $sum_fall + (fall_ua - 100)
    set sum_fall = "$&total"
    let total = $square_rise + (rise_ua - 350)^2
    set square_rise = "$&total"
    let total = $square_fall + (fall_ua - 100)^2
    set square_fall = "$&total"
    if abs(rise_ua/350 - 1) > 0.1 | abs(fall_ua/100 - 1) > 0.1
      let count = $outside + 1
      set outside = "$&count"
    end
  else
    echo "error: pwm did not both rise and fall in sample $seed"
    let count = $failures + 1
    set failures = "$&count"
  end
end
if $failures > 0
  echo "error: $failures samples could not be measured"
  quit 1
end

* STATISTICS
* The sums hold deviations from 350 and 100 uA, because a variable keeps only six digits.
let offset_rise = $sum_rise/10
let offset_fall = $sum_fall/10
let mean_rise = 350 + offset_rise
let mean_fall = 100 + offset_fall
let sigma_rise = sqrt(abs($square_rise - 10*offset_rise^2)/9)
let sigma_fall = sqrt(abs($square_fall - 10*offset_fall^2)/9)
let sigma_rise_pct = 100*sigma_rise/mean_rise
let sigma_fall_pct = 100*sigma_fall/mean_fall
if sigma_rise_pct < 0.1 | sigma_fall_pct < 0.1
  echo "error: every sample trips alike, so no mismatch was drawn"
  quit 1
end
echo "trip_rise_mean_ua = $&mean_rise"
echo "trip_fall_mean_ua = $&mean_fall"
echo "trip_rise_sigma_pct = $&sigma_rise_pct"
echo "trip_fall_sigma_pct = $&sigma_fall_pct"
echo "samples_outside = $outside"
.endc
.end
