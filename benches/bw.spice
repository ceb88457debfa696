Kadrail small-signal tracking bandwidth at 1.5 V
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice

.param vset=1.5 tone=2m tpre=0.9u tend={tpre+1u}

* SUPPLIES
* The supplies ramp up from zero over 100 ns (uic) and the amplifier settles for 0.8 us before
* the record. The response is read from eleven small tones in a transient run, because Newton's
* method lands on the balanced state of the hand-over comparators.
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

* ENVELOPE TONES
* One microsecond holds a whole number of periods of every tone.
venvelope tone1 0 sin({vset/3} {tone} 1Meg)
vtone2 tone2 tone1 sin(0 {tone} 2Meg)
vtone3 tone3 tone2 sin(0 {tone} 3Meg)
vtone4 tone4 tone3 sin(0 {tone} 4Meg)
vtone5 tone5 tone4 sin(0 {tone} 5Meg)
vtone6 tone6 tone5 sin(0 {tone} 6Meg)
vtone8 tone8 tone6 sin(0 {tone} 8Meg)
vtone12 tone12 tone8 sin(0 {tone} 12Meg)
vtone16 tone16 tone12 sin(0 {tone} 16Meg)
vtone24 tone24 tone16 sin(0 {tone} 24Meg)
vtone32 source tone24 sin(0 {tone} 32Meg)
xenvelope source vin board_envelope

* The class-D stage is off, so the amplifier carries the 60 mA load.
xdut die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx en_bias en_amp en_classd kr_core
xinductor lx vout board_inductor
xload vout 0 board_load

.csparam tpre={tpre}
.csparam tend={tend}
.csparam tone={tone}
.csparam vset={vset}
.options method=gear reltol=1e-4
.save v(vout) v(xdut.xloop.nsf_on) v(xdut.xloop.psf_on)
.tran 0.25n {tend} 0 0.5n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(vout) v(xdut.xloop.nsf_on) v(xdut.xloop.psf_on)
let nsf_on = v(xdut.xloop.nsf_on)
let psf_on = v(xdut.xloop.psf_on)
wrdata wave.txt v(vout) nsf_on psf_on
echo "tpre $&tpre" > params.txt
echo "tend $&tend" >> params.txt
echo "vset $&vset" >> params.txt
echo "tone $&tone" >> params.txt
echo "tone_1 1e6" >> params.txt
echo "tone_2 2e6" >> params.txt
echo "tone_3 3e6" >> params.txt
echo "tone_4 4e6" >> params.txt
echo "tone_5 5e6" >> params.txt
echo "tone_6 6e6" >> params.txt
echo "tone_8 8e6" >> params.txt
echo "tone_12 12e6" >> params.txt
echo "tone_16 16e6" >> params.txt
echo "tone_24 24e6" >> params.txt
echo "tone_32 32e6" >> params.txt
.endc
.end
