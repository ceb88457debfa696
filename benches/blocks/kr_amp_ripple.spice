* kr_amp output under a triangular coil current and the lx edges, class-D stage replaced by its waveforms
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/benches/board.spice

* SUPPLIES AND ENABLES
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})
xshift_bias vdd vddd 0 vddd bias_on bias_off kr_lshift
xshift_amp vdd vddd 0 vddd amp_on amp_off kr_lshift
xbias vdd 0 bias_on bias_off vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

venvelope source 0 {vset/3}
xenvelope source vin board_envelope

xamp vdd 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp
xsense vdd 0 amp_on amp_off ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xsense_load isense isense 0 0 sg13_hv_nmos w=20u l=1u ng=2

* COIL AND SWITCH NODE
* The coil current is a triangle around the load current with the slopes of a 2.2 uH coil at
* 1.5 V from vdd, and lx switches with 2.5 ns edges. Both repeat every 122 ns (8.2 MHz), as
* the switching bench runs at tt. The winding capacitance carries the lx edges onto vout.
.param period=122n ton={period*vset/vdd} ripple={(vdd - vset)*ton/2.2u}
.param ilow={vset/25 - ripple/2} ihigh={vset/25 + ripple/2}
icoil 0 vout pulse({ilow} {ihigh} 0 {ton} {period - ton - 0.1n} 0.1n {period})
vlx lx 0 pulse(0 {vdd} 0 2.5n 2.5n {ton - 2.5n} {period})
cwinding lx vout 0.5p
ctrace vout 0 3p
xpads out vout board_bondpair
xload vout 0 board_load

.param vset=1.5
.options method=gear reltol=1e-4
.save v(vout) v(lx)
.tran 0.2n 1.2u uic

.control
run
* The figure is the largest deviation from the mean over the last five periods.
let start = 1.2u - 5*122n
meas tran level avg v(vout) from=$&start to=1.2u
meas tran high max v(vout) from=$&start to=1.2u
meas tran low min v(vout) from=$&start to=1.2u
let bump_mv = 1000*(high - level)
let dip_mv = 1000*(level - low)
let edge_peak_mv = bump_mv
if dip_mv gt bump_mv
  let edge_peak_mv = dip_mv
end
echo "level_v = $&level"
echo "bump_mv = $&bump_mv"
echo "dip_mv = $&dip_mv"
echo "edge_peak_mv = $&edge_peak_mv"
.endc
.end
