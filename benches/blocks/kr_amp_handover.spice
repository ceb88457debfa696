* kr_amp follower hand-over on a slow output sweep from 0.3 to 2.4 V and back
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_sense.spice

* SUPPLIES AND BIAS
* Bench sources stand in for kr_bias.
vsupply vdd 0 {vdd}
venable en 0 {vdd}
venable_bar enb 0 0
ibias vdd ib 20u
ibias_p ibp 0 20u
ibias_sense vdd ib_sense 20u
vreference reference 0 0.4
rreference reference vref 10k

* ENVELOPE
venvelope source 0 pwl(0 0.1 1u 0.1 11u 0.8 12u 0.8 22u 0.1 24u 0.1)
renvelope source vin 1k

xamp vdd 0 en enb ib ibp vref vin tap tap out g_pcs g_nsf g_psf g_ncs kr_amp
xsense vdd 0 ib_sense out g_pcs g_nsf g_psf g_ncs isense kr_sense
vsense isense sense_load 0
xsense_load sense_load sense_load 0 0 sg13_hv_nmos w=40u l=1u ng=4
rload out 0 25

.options method=gear reltol=1e-4
.save v(out) v(source) v(xamp.nsf_on) v(xamp.psf_on) i(vsense)
.save @n.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xamp.xmncs.nsg13_hv_nmos[ids]
.tran 2n 24u

.control
run
let half = 1.65

* TRIP POINTS
meas tran nsf_off_time when v(xamp.nsf_on)=$&half fall=1
meas tran psf_on_time when v(xamp.psf_on)=$&half rise=1
meas tran nsf_on_time when v(xamp.nsf_on)=$&half rise=1
meas tran psf_off_time when v(xamp.psf_on)=$&half fall=1
meas tran nsf_off_v find v(out) at=nsf_off_time
meas tran psf_on_v find v(out) at=psf_on_time
meas tran nsf_on_v find v(out) at=nsf_on_time
meas tran psf_off_v find v(out) at=psf_off_time
echo "sw1_off_rising_v = $&nsf_off_v"
echo "sw1_on_falling_v = $&nsf_on_v"
echo "sw2_on_rising_v = $&psf_on_v"
echo "sw2_off_falling_v = $&psf_off_v"

* TRACKING
let error = v(out) - 3*v(source)
meas tran error_rms rms error from=1u to=24u
meas tran error_max max error from=1u to=24u
meas tran error_min min error from=1u to=24u
let track_mv = 1000*error_rms
let glitch_mv = 1000*max(abs(error_max), abs(error_min))
echo "track_mv = $&track_mv"
echo "glitch_mv = $&glitch_mv"

* SMALLER COMMON-SOURCE CURRENT
let source_current = abs(@n.xamp.xmpcs.nsg13_hv_pmos[ids])
let sink_current = abs(@n.xamp.xmncs.nsg13_hv_nmos[ids])
let smaller = (source_current + sink_current - abs(source_current - sink_current))/2
meas tran smaller_max max smaller from=1u to=24u
let smaller_cs_ma = 1000*smaller_max
echo "smaller_cs_ma = $&smaller_cs_ma"

* SENSED CURRENT
meas tran isense_low find i(vsense) at=1u
meas tran isense_high find i(vsense) at=11.5u
let isense_low_ua = 1e6*isense_low
let isense_high_ua = 1e6*isense_high
echo "isense_at_12ma_ua = $&isense_low_ua"
echo "isense_at_96ma_ua = $&isense_high_ua"
.endc
.end
