Kadrail amplifier alone holding 1.5 V into 25 Ohm
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice

.param vset=1.5 tend=3u

* SUPPLIES
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})

xpackage vdd vddd vin vout lx die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx board_package

* ENABLES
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
xload vout 0 board_load

.csparam tend={tend}
.csparam vset={vset}
.options method=gear reltol=1e-4
.save v(vout) v(source)
.tran 1n {tend} uic

.control
run
let tstart = tend - 1u
let error = v(vout) - 3*v(source)
meas tran error_mean avg error from=$&tstart to=$&tend
meas tran vout_mean avg v(vout) from=$&tstart to=$&tend
let error_pct = 100*abs(error_mean)/vset
echo "error_pct = $&error_pct"
echo "vout_mean = $&vout_mean"
.endc
.end
