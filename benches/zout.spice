Kadrail amplifier output impedance by injected current
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice

.param vset=1.5 iload={vset/25} iprobe=2m tpre=0.9u tend={tpre+1u}

* SUPPLIES
* The supplies ramp up from zero over 100 ns (uic) and the amplifier settles before the record.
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

* DC LOAD
* A bench sink ramped in after the amplifier holds, class-D stage off. A load present from the
* start parks the loop in the wrong follower regime at the slow corners.
isink vout 0 pwl(0 0 0.3u 0 0.7u {iload})

* PROBE CURRENTS
* Three tones at 1, 5 and 10 MHz into the 25 Ohm node share one record of exactly one period of
* the lowest.
iprobe1 0 vout sin(0 {iprobe} 1Meg)
iprobe5 0 vout sin(0 {iprobe} 5Meg)
iprobe10 0 vout sin(0 {iprobe} 10Meg)

.csparam tpre={tpre}
.csparam tend={tend}
.csparam iprobe={iprobe}
.csparam vset={vset}
.options method=gear reltol=1e-4
.save v(vout) v(xdut.xloop.nsf_on) v(xdut.xloop.psf_on)
.tran 0.5n {tend} 0 2n uic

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
echo "iprobe $&iprobe" >> params.txt
.endc
.end
