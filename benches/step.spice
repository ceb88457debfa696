Kadrail amplifier load steps at 1.2 V, where both local loops act
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice

.param vset=1.2 istep=20m tstep=1.2u thold=0.6u tend={tstep+2*thold}

* SUPPLIES
* The supplies ramp up from zero over 100 ns (uic) and the amplifier settles before the steps.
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

* LOAD STEPS
* The amplifier first sources istep, then sinks it, each step with a 5 ns edge.
iload vout 0 pwl(0 0 {tstep} 0 {tstep+5n} {istep} {tstep+thold} {istep} {tstep+thold+5n} {-istep})

.csparam vset={vset}
.csparam tstep={tstep}
.csparam thold={thold}
.options method=gear reltol=1e-4
.save v(vout)
.tran 0.5n {tend} 0 1n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vout)
echo "vset $&vset" > params.txt
echo "tstep $&tstep" >> params.txt
echo "thold $&thold" >> params.txt
.endc
.end
