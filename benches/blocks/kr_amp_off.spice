* kr_amp supply current after it has run at 1.5 V into 25 Ohm and been disabled
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/benches/board.spice

* SUPPLIES AND ENABLES
* Every node starts at zero and the supplies ramp (uic). The amplifier is enabled at 150 ns
* and disabled at 2 us, and the bias 200 ns later, in the order kr_seq uses. The amplifier
* draws from its own supply source.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_amp vdd vdd_amp 0
vsupply_core vddd 0 pwl(0 0 100n {vddd})
venable_amp enable_amp 0 pwl(0 0 150n 0 150.2n {vddd} 2u {vddd} 2.0002u 0)
venable_bias enable_bias 0 pwl(0 {vddd} 2.2u {vddd} 2.2002u 0)
xdrive_amp enable_amp en_amp board_cell_output
xdrive_bias enable_bias en_bias board_cell_output
xshift_bias vdd vddd 0 en_bias bias_on bias_off kr_lshift
xshift_amp vdd vddd 0 en_amp amp_on amp_off kr_lshift
xbias vdd 0 bias_on bias_off vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xsense_bias ib_sense ib_sense 0 0 sg13_hv_nmos w=10u l=1u
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

venvelope source 0 0.5
xenvelope source vin board_envelope

xamp vdd_amp 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp

* OUTPUT AND LOAD
* Class-D stage off, its switch node left with about 20 pF of junctions (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p
xload vout 0 board_load

.options method=gear reltol=1e-4
.save v(vout) i(vsupply_amp)
.save @n.xamp.xcore.xmpcs.nsg13_hv_pmos[ids] @n.xamp.xcore.xmncs.nsg13_hv_nmos[ids]
.tran 2n 6u uic

.control
run
let supply_current = i(vsupply_amp)
let device_current = abs(@n.xamp.xcore.xmpcs.nsg13_hv_pmos[ids]) + abs(@n.xamp.xcore.xmncs.nsg13_hv_nmos[ids])
let vout_on = -1
meas tran vout_on avg v(vout) from=1.5u to=2u
meas tran idd_on avg supply_current from=1.5u to=2u
meas tran idd_off avg supply_current from=5u to=6u
meas tran device_off avg device_current from=5u to=6u
meas tran vout_off avg v(vout) from=5u to=6u
if vout_on lt 1.4
  echo "ERROR: the amplifier did not hold 1.5 V before it was disabled ($&vout_on V)"
  quit 1
end
let idd_on_ma = 1000*idd_on
let idd_off_ua = 1e6*idd_off
let device_off_ua = 1e6*device_off
echo "vout_on_v = $&vout_on"
echo "idd_on_ma = $&idd_on_ma"
echo "vout_off_v = $&vout_off"
echo "idd_off_ua = $&idd_off_ua"
echo "device_off_ua = $&device_off_ua"
.endc
.end
