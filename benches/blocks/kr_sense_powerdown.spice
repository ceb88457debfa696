kr_bias, kr_sense and kr_comp supply current and node states after running and power-down
.include corner.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/spice/kr_comp.spice
.param ton=0.1u toff=2u edge=1n
.option method=gear reltol=1e-4

* SUPPLY
* Each block has its own ammeter in its supply.
vsupply vdd 0 {vdd}
vbias vdd vdd_bias 0
vsense vdd vdd_sense 0
vcomp vdd vdd_comp 0

* ENABLES
* The three blocks start disabled, run from ton and are disabled at toff. The level shifter
* outputs that drive the enables are modelled by 1 kOhm.
ven en_src 0 pwl(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0)
venb enb_src 0 pwl(0 {vdd} {ton} {vdd} {ton+edge} 0 {toff} 0 {toff+edge} {vdd})
xren en_src en 0 rppd w=1u l=4u
xrenb enb_src enb 0 rppd w=1u l=4u

* AMPLIFIER SIGNALS
* kr_amp runs with vout at 1.5 V, MPSF switched in and the common-source devices near 1 mA, and
* its power-down drives every gate to the rail that turns its device off. out then falls
* through the 25 Ohm load.
.param run_pcs={vdd-0.8} run_ncs=0.75 run_nsf=2.3 run_psf=0.7
vout_drive out_src 0 pwl(0 0 {ton} 0 {ton+0.2u} 1.5 {toff} 1.5 {toff+20n} 0)
rout out_src out 25
vg_pcs g_pcs_src 0 pwl(0 {vdd} {ton} {vdd} {ton+0.2u} {run_pcs} {toff} {run_pcs} {toff+edge} {vdd})
vg_ncs g_ncs_src 0 pwl(0 0 {ton} 0 {ton+0.2u} {run_ncs} {toff} {run_ncs} {toff+edge} 0)
vg_nsf g_nsf_src 0 pwl(0 0 {ton} 0 {ton+0.2u} {run_nsf} {toff} {run_nsf} {toff+edge} 0)
vg_psf g_psf_src 0 pwl(0 {vdd} {ton} {vdd} {ton+0.2u} {run_psf} {toff} {run_psf} {toff+edge} {vdd})
vpsf_on psf_src 0 pwl(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0)
vnsf_on nsf_src 0 0
rg_pcs g_pcs_src g_pcs 1k
rg_ncs g_ncs_src g_ncs 1k
rg_nsf g_nsf_src g_nsf 1k
rg_psf g_psf_src g_psf 1k
rpsf_on psf_src psf_on 1k
rnsf_on nsf_src nsf_on 1k

* BLOCKS
xbias vdd_bias 0 en enb vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xsense vdd_sense 0 en enb ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xcomp vdd_comp 0 en enb ib_comp isense pwm kr_comp

* LOADS
* The amplifier bias inputs are diodes, and pwm drives the class-D input gates.
xnamp ib_amp ib_amp 0 0 sg13_hv_nmos w=10u l=1u ng=1
xpampp ib_ampp ib_ampp vdd vdd sg13_hv_pmos w=20u l=1u ng=2
cpwm pwm 0 60f

.control
save all
tran 2n 6u uic

* RUNNING
meas tran bias_on avg i(vbias) from=1.8u to=1.9u
meas tran sense_on avg i(vsense) from=1.8u to=1.9u
meas tran comp_on avg i(vcomp) from=1.8u to=1.9u
meas tran isense_on avg i(vsense) from=1.8u to=1.9u
let value = bias_on * 1e6
echo "bias_on_ua = $&value"
let value = sense_on * 1e6
echo "sense_on_ua = $&value"
let value = comp_on * 1e6
echo "comp_on_ua = $&value"
if sense_on < 100u | comp_on < 100u | bias_on < 50u
  echo "error: the blocks did not run before power-down"
  quit 1
end

* POWER-DOWN CURRENTS
meas tran bias_off avg i(vbias) from=5u to=6u
meas tran sense_off avg i(vsense) from=5u to=6u
meas tran comp_off avg i(vcomp) from=5u to=6u
let value = bias_off * 1e6
echo "bias_off_ua = $&value"
let value = sense_off * 1e6
echo "sense_off_ua = $&value"
let value = comp_off * 1e6
echo "comp_off_ua = $&value"

* NODE STATES
* Every internal node must end within 50 mV of a rail.
let last = length(time) - 1
let supply_end = v(vdd)[last]
set worst_node = none
let worst_mv = 0
let nodes = 0
foreach node ib_amp ib_ampp ib_sense ib_comp vref xbias.xloop.core_p xbias.xloop.core_n xbias.xloop.core_s xbias.xloop.kick xbias.xloop.kick_src xbias.xloop.vgs xbias.xloop.tail xbias.xloop.load xbias.drive xbias.xloop.follow xbias.xloop.mirror_p xbias.xloop.mirror_n xbias.xloop.ra1 xbias.xloop.ra2 xbias.xloop.ra3 xbias.xloop.ra4 xbias.xloop.rb1 xbias.xloop.rb2 xbias.xloop.rb3 isense xsense.pbias xsense.casc_n xsense.casc_p xsense.shift_p xsense.shift_n xsense.src xsense.src_gate xsense.src_low xsense.src_copy xsense.nsf_drain xsense.nsf_mirror xsense.snk xsense.snk_gate xsense.snk_high xsense.snk_copy xsense.psf_drain xsense.psf_mirror xsense.offset xsense.sum_in xsense.sum_high xsense.out_high xsense.nsf_off xsense.psf_off pwm xcomp.sense_in xcomp.bias_in xcomp.fold xcomp.compare xcomp.window xcomp.window_on xcomp.pwm_inverse
  let node_end = v($node)[last]
  let to_ground = abs(node_end)
  let to_supply = abs(supply_end - node_end)
  let distance = (to_ground * (to_ground le to_supply) + to_supply * (to_ground gt to_supply)) * 1e3
  let nodes = nodes + 1
  if distance > worst_mv
    let worst_mv = distance
    set worst_node = $node
  end
  if distance > 50
    echo "node_off_mv $node = $&distance"
  end
end
echo "nodes_checked = $&nodes"
echo "worst_node_mv = $&worst_mv"
echo "worst node $worst_node"
.endc
.end
