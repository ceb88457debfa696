* kr_amp follower hand-over on a slow output ramp through both thresholds and back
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
* 0.9 V to 1.5 V at the output in 10 us each way, 60 mV/us.
venvelope source 0 pwl(0 0.3 3u 0.3 13u 0.5 15u 0.5 25u 0.3 26u 0.3)
xenvelope source vin board_envelope

xamp vdd 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp

* CURRENT SENSE
* kr_sense loads the gates and out as in the whole circuit, and a diode stands for the
* comparator input.
xsense vdd 0 amp_on amp_off ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xsense_load isense isense 0 0 sg13_hv_nmos w=20u l=1u ng=2

* OUTPUT AND LOAD
* Class-D stage off, its switch node left with about 20 pF of junctions (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p
xload vout 0 board_load

.csparam vdd={vdd}
.options method=gear reltol=1e-4
.save v(vout) v(vin) v(nsf_on) v(psf_on)
.save @n.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xamp.xmncs.nsg13_hv_nmos[ids]
.tran 2n 26u uic

.control
run
let half = vdd/2
let error = v(vout) - 3*v(vin)
let source_current = abs(@n.xamp.xmpcs.nsg13_hv_pmos[ids])
let sink_current = abs(@n.xamp.xmncs.nsg13_hv_nmos[ids])

* TRIP POINTS
let t_nsf_off = -1
let t_psf_on = -1
let t_nsf_on = -1
let t_psf_off = -1
meas tran t_nsf_off when v(nsf_on)=$&half fall=1 from=1u
meas tran t_psf_on when v(psf_on)=$&half rise=1 from=1u
meas tran t_nsf_on when v(nsf_on)=$&half rise=1 from=1u
meas tran t_psf_off when v(psf_on)=$&half fall=1 from=1u
if t_nsf_off lt 0 or t_psf_on lt 0 or t_nsf_on lt 0 or t_psf_off lt 0
  echo "ERROR: a hand-over switch did not toggle"
  quit 1
end
meas tran v_nsf_off find v(vout) at=t_nsf_off
meas tran v_psf_on find v(vout) at=t_psf_on
meas tran v_nsf_on find v(vout) at=t_nsf_on
meas tran v_psf_off find v(vout) at=t_psf_off
echo "sw1_off_v = $&v_nsf_off"
echo "sw2_on_v = $&v_psf_on"
echo "sw1_on_v = $&v_nsf_on"
echo "sw2_off_v = $&v_psf_off"

* GLITCH
* Each step is the largest move of the tracking error in the 500 ns after a switch edge,
* against its value 50 ns before the edge.
let edges = vector(4)
let edges[0] = t_nsf_off
let edges[1] = t_psf_on
let edges[2] = t_nsf_on
let edges[3] = t_psf_off
let glitch = vector(4)
let index = 0
while index lt 4
  let start = edges[index] - 50n
  let stop = edges[index] + 500n
  meas tran before find error at=start
  meas tran high max error from=start to=stop
  meas tran low min error from=start to=stop
  let glitch[index] = 1000*max(abs(high - before), abs(low - before))
  let index = index + 1
end
let glitch_sw1_off = glitch[0]
let glitch_sw2_on = glitch[1]
let glitch_sw1_on = glitch[2]
let glitch_sw2_off = glitch[3]
let glitch_mv = vecmax(glitch)
echo "glitch_sw1_off_mv = $&glitch_sw1_off"
echo "glitch_sw2_on_mv = $&glitch_sw2_on"
echo "glitch_sw1_on_mv = $&glitch_sw1_on"
echo "glitch_sw2_off_mv = $&glitch_sw2_off"
echo "glitch_mv = $&glitch_mv"

* SMALLER COMMON-SOURCE CURRENT
let smaller = (source_current + sink_current - abs(source_current - sink_current))/2
meas tran smaller_max max smaller from=2u to=26u
let smaller_cs_ma = 1000*smaller_max
echo "smaller_cs_ma = $&smaller_cs_ma"
.endc
.end
