Kadrail amplifier phase margin with the loop broken between tap and fb
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice

.param vset=1.5 iload={vset/25} tone=1m tpre=0.9u tend={tpre+1u}

* SUPPLIES
* The supplies ramp up from zero over 100 ns (uic) and the amplifier settles for 0.8 us before
* the record. Newton's method lands on the balanced state of the hand-over comparators here, so
* the loop gain is read from small injected tones in a transient run instead of an AC analysis.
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

xdut die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx en_bias en_amp en_classd tap fb kr_core_open
xinductor lx vout board_inductor

* DC LOAD
* A bench sink ramped in after the amplifier holds, class-D stage off
isink vout 0 pwl(0 0 0.3u 0 0.7u {iload})

* LOOP BREAK
* Series tones between tap and fb keep the loop closed at DC. fb is a gate and tap sees about
* 6.7 kOhm, so the loop gain is -V(tap)/V(fb) at each tone. One microsecond holds a whole
* number of periods of every tone.
vinject1 fb inject2 sin(0 {tone} 1Meg)
vinject2 inject2 inject4 sin(0 {tone} 2Meg)
vinject4 inject4 inject6 sin(0 {tone} 4Meg)
vinject6 inject6 inject8 sin(0 {tone} 6Meg)
vinject8 inject8 inject10 sin(0 {tone} 8Meg)
vinject10 inject10 inject12 sin(0 {tone} 10Meg)
vinject12 inject12 inject14 sin(0 {tone} 12Meg)
vinject14 inject14 inject16 sin(0 {tone} 14Meg)
vinject16 inject16 inject20 sin(0 {tone} 16Meg)
vinject20 inject20 inject24 sin(0 {tone} 20Meg)
vinject24 inject24 inject28 sin(0 {tone} 24Meg)
vinject28 inject28 inject32 sin(0 {tone} 28Meg)
vinject32 inject32 inject40 sin(0 {tone} 32Meg)
vinject40 inject40 tap sin(0 {tone} 40Meg)

.csparam tpre={tpre}
.csparam tend={tend}
.csparam vset={vset}
.options method=gear reltol=1e-4
.save v(tap) v(fb) v(vout) v(xdut.nsf_on) v(xdut.psf_on)
.tran 0.25n {tend} 0 0.5n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(tap) v(fb) v(vout) v(xdut.nsf_on) v(xdut.psf_on)
let nsf_on = v(xdut.nsf_on)
let psf_on = v(xdut.psf_on)
wrdata wave.txt v(tap) v(fb) v(vout) nsf_on psf_on
echo "tpre $&tpre" > params.txt
echo "tend $&tend" >> params.txt
echo "vset $&vset" >> params.txt
echo "tone_1 1e6" >> params.txt
echo "tone_2 2e6" >> params.txt
echo "tone_4 4e6" >> params.txt
echo "tone_6 6e6" >> params.txt
echo "tone_8 8e6" >> params.txt
echo "tone_10 10e6" >> params.txt
echo "tone_12 12e6" >> params.txt
echo "tone_14 14e6" >> params.txt
echo "tone_16 16e6" >> params.txt
echo "tone_20 20e6" >> params.txt
echo "tone_24 24e6" >> params.txt
echo "tone_28 28e6" >> params.txt
echo "tone_32 32e6" >> params.txt
echo "tone_40 40e6" >> params.txt
.endc
.end
