Kadrail efficiency while tracking a 100 kHz sine from 0.5 to 2.3 V
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice

.param vset=0.5 fenv=100k tpre=1.2u tend={tpre+1/fenv}

* SUPPLIES
* The supplies ramp up from zero over 100 ns (uic). Newton's method and its stepped fallbacks do
* not find the running state of the whole circuit reliably, so the record starts after 1.2 us of
* pre-roll.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})

xpackage vdd vddd vin vout lx die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx board_package

* ENABLES
* kr_seq's cells drive them on the die.
venable_bias enable_bias die_gnd {vddd}
venable_amp enable_amp die_gnd {vddd}
venable_classd enable_classd die_gnd pwl(0 0 0.7u 0 0.7002u {vddd})
xdrive_bias enable_bias en_bias board_cell_output
xdrive_amp enable_amp en_amp board_cell_output
xdrive_classd enable_classd en_classd board_cell_output

* ENVELOPE
* The sine starts at its minimum, vout = vset = 0.5 V, as the supplies come up.
venvelope source 0 sin({(vset+2.3)/6} {(2.3-vset)/6} {fenv} 0 0 -90)
xenvelope source vin board_envelope

xdut die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx en_bias en_amp en_classd kr_core
xinductor lx vout board_inductor
xload vout 0 board_load

* INITIAL CONDITION
* The inductor starts at 0 A and pwm low. The class-D stage is enabled at 0.7 us, once the
* amplifier alone holds the output, so the comparator takes over from the sensed current.
.ic v(xdut.xloop.pwm)=0

.csparam tpre={tpre}
.csparam tend={tend}
.csparam vdd_bench={vdd}
.csparam vddd_bench={vddd}
.csparam fenv_bench={fenv}
* trtol is four times its default, which saves a third of the steps for the same figures. A looser
* reltol is no option, because the class-D clamp diode then stops the run with too small a step.
.options method=gear reltol=1e-4 trtol=28
.save v(vout) v(die_lx) v(source) i(vsupply) i(vsupply_core) i(l.xinductor.lcoil)
.tran 0.5n {tend} uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let idd = -i(vsupply)
let iddd = -i(vsupply_core)
let coil = i(l.xinductor.lcoil)
let lx = v(die_lx)
wrdata wave.txt v(vout) v(source) idd iddd coil lx
echo "tpre $&tpre" > params.txt
echo "tend $&tend" >> params.txt
echo "vdd $&vdd_bench" >> params.txt
echo "vddd $&vddd_bench" >> params.txt
echo "rload 25" >> params.txt
echo "fenv $&fenv_bench" >> params.txt
.endc
.end
