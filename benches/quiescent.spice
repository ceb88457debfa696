Kadrail quiescent current with the class-D stage off and no load
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice

.param vset=1.5 tend=3u

* SUPPLIES
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})

xpackage vdd vddd vin vout lx die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx board_package

* ENABLES
* kr_seq's cells drive them on the die.
venable_bias enable_bias die_gnd {vddd}
venable_amp enable_amp die_gnd {vddd}
venable_classd enable_classd die_gnd 0
xdrive_bias enable_bias en_bias board_cell_output
xdrive_amp enable_amp en_amp board_cell_output
xdrive_classd enable_classd en_classd board_cell_output

venvelope source 0 {vset/3}
xenvelope source vin board_envelope

xdut die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx en_bias en_amp en_classd kr_core
xinductor lx vout board_inductor

.csparam tend={tend}
.options method=gear reltol=1e-4
.save i(vsupply) i(vsupply_core) v(vout)
.save @n.xdut.xloop.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xdut.xloop.xamp.xmncs.nsg13_hv_nmos[ids]
.tran 1n {tend} uic

.control
run
let tstart = tend - 1u
let supply_current = -i(vsupply) - i(vsupply_core)
meas tran iq avg supply_current from=$&tstart to=$&tend
meas tran vout_mean avg v(vout) from=$&tstart to=$&tend
let iq_ma = 1000*iq

* COMMON-SOURCE IDLE CURRENTS
let mpcs_current = abs(@n.xdut.xloop.xamp.xmpcs.nsg13_hv_pmos[ids])
let mncs_current = abs(@n.xdut.xloop.xamp.xmncs.nsg13_hv_nmos[ids])
meas tran mpcs_idle avg mpcs_current from=$&tstart to=$&tend
meas tran mncs_idle avg mncs_current from=$&tstart to=$&tend
let mpcs_idle_ma = 1000*mpcs_idle
let mncs_idle_ma = 1000*mncs_idle
echo "iq_ma = $&iq_ma"
echo "vout_mean = $&vout_mean"
echo "mpcs_idle_ma = $&mpcs_idle_ma"
echo "mncs_idle_ma = $&mncs_idle_ma"
.endc
.end
