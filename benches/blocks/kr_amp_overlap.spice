* kr_amp common-source currents with no load, output ramped from 0.3 to 2.4 V and back
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/benches/board.spice

* SUPPLIES AND ENABLES
* Every node starts at zero and the supplies ramp (uic). The amplifier is enabled at 150 ns
* through its level shifter, as kr_seq drives it.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})
venable enable 0 pwl(0 0 150n 0 150.2n {vddd})
xdrive enable en_amp board_cell_output
xshift_bias vdd vddd 0 vddd bias_on bias_off kr_lshift
xshift_amp vdd vddd 0 en_amp amp_on amp_off kr_lshift
xbias vdd 0 bias_on bias_off vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

* ENVELOPE
* 0.3 V to 2.4 V at the output in 14 us each way, 150 mV/us, slow enough for the gate nodes and
* the hand-over switches to follow. A DC sweep is not used because its operating point fails
* every homotopy and the sweep takes five to eight minutes.
venvelope source 0 pwl(0 0.1 1.5u 0.1 15.5u 0.8 16u 0.8 30u 0.1 30.5u 0.1)
xenvelope source vin board_envelope

xamp vdd 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp
xsense vdd 0 amp_on amp_off ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xsense_load isense isense 0 0 sg13_hv_nmos w=20u l=1u ng=2

* OUTPUT
* No load. Class-D stage off, its switch node left with about 20 pF of junctions (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p

.csparam vdd={vdd}
.options method=gear reltol=1e-4
.save v(out) v(source) v(nsf_on) v(psf_on)
.save @n.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xamp.xmncs.nsg13_hv_nmos[ids]
.tran 2n 30.5u uic

.control
run
let half = vdd/2
let failures = 0
let source_current = abs(@n.xamp.xmpcs.nsg13_hv_pmos[ids])
let sink_current = abs(@n.xamp.xmncs.nsg13_hv_nmos[ids])
let smaller = (source_current + sink_current - abs(source_current - sink_current))/2
let larger = (source_current + sink_current + abs(source_current - sink_current))/2
let both = (v(nsf_on) gt half) * (v(psf_on) gt half) * (time gt 1.5u)
let error = v(out) - 3*v(source)

* TRACKING
meas tran error_high max error from=1.5u to=30.5u
meas tran error_low min error from=1.5u to=30.5u
let track_mv = 1000*max(abs(error_high), abs(error_low))
echo "track_error_mv = $&track_mv"
* The band takes the output offset of a mismatch sample and the error near 0.3 V.
if track_mv gt 100
  echo "ERROR: out leaves 3 vin by $&track_mv mV"
  let failures = failures + 1
end

* HAND-OVER POINTS
let t_sw1_off = -1
let t_sw2_on = -1
let t_sw1_on = -1
let t_sw2_off = -1
meas tran t_sw1_off when v(nsf_on)=$&half fall=1 from=1.5u
meas tran t_sw2_on when v(psf_on)=$&half rise=1 from=1.5u
meas tran t_sw1_on when v(nsf_on)=$&half rise=1 from=1.5u
meas tran t_sw2_off when v(psf_on)=$&half fall=1 from=1.5u
if t_sw1_off lt 0 or t_sw2_on lt 0 or t_sw1_on lt 0 or t_sw2_off lt 0
  echo "ERROR: a hand-over switch did not toggle"
  quit 1
end
meas tran sw1_off_v find v(out) at=t_sw1_off
meas tran sw2_on_v find v(out) at=t_sw2_on
meas tran sw1_on_v find v(out) at=t_sw1_on
meas tran sw2_off_v find v(out) at=t_sw2_off
echo "sw1_off_v = $&sw1_off_v"
echo "sw2_on_v = $&sw2_on_v"
echo "sw1_on_v = $&sw1_on_v"
echo "sw2_off_v = $&sw2_off_v"

* COMMON-SOURCE CURRENTS
* Outside the overlap the smaller current is lifted by 1 A, so the minimum is taken inside it.
if vecmax(both) lt 0.5
  echo "ERROR: the two loops never act together"
  quit 1
end
let in_overlap = smaller + (1 - both)
let overlap_min = 1000*vecmin(in_overlap)
meas tran larger_max max larger from=1.5u to=30.5u
let larger_at = vecmax((larger ge 0.9999*larger_max) * (time gt 1.5u) * time)
meas tran overlap_max_at_v find v(out) at=larger_at
let overlap_max = 1000*larger_max
echo "overlap_max_at_v = $&overlap_max_at_v"
echo "overlap_min_ma = $&overlap_min"
echo "overlap_max_ma = $&overlap_max"
if failures gt 0
  quit 1
end
.endc
.end
