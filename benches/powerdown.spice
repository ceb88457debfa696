Kadrail power-down current after a run, with the sequencer on standard-cell transistors
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice
.include $ROOT/build/seq/kr_seq_cells.spice

.param tcore=1u treset=1.2u ten=1.3u toff=3u tend=5.5u

* SUPPLIES AND CLOCK
* vddd is absent for the first microsecond with every level shifter started on, then comes up
* with rst_n low. en then runs the bias and the amplifier for 0.5 us and falls, and the clock
* runs throughout so that kr_seq steps down.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 {tcore} 0 {tcore+100n} {vddd})
vclock clock_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vreset reset_source 0 pwl(0 0 {treset} 0 {treset+1n} {vddd})
venable enable_source 0 pwl(0 0 {ten} 0 {ten+1n} {vddd} {toff} {vddd} {toff+1n} 0)
xdrive_clock clock_source clk board_logic
xdrive_reset reset_source rst_n board_logic
xdrive_enable enable_source en board_logic

xpackage vdd vddd vin vout lx die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx board_package
xpins en clk rst_n die_en die_clk die_rst_n die_gnd board_logic_pins

venvelope source 0 0.5
xenvelope source vin board_envelope

xseq die_vddd die_gnd die_clk die_rst_n die_en en_bias en_amp en_classd kr_seq_cells
xdut die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx en_bias en_amp en_classd kr_core
xinductor lx vout board_inductor
xload vout 0 board_load

* INITIAL CONDITION
* Every node starts at zero and vdd ramps up over 100 ns (uic) while vddd is absent, so the
* level shifters take whatever state the ramp leaves unless their core-supply detector holds them
* off. kr_lshift_nocore starts a latch on with vddd absent.

.csparam tcore={tcore}
.csparam tend={tend}
* trtol is four times its default, which saves a third of the steps at the clock edges for the same
* currents.
.options method=gear reltol=1e-4 trtol=28
.save i(vsupply) i(vsupply_core) v(vout)
.save @n.xdut.xloop.xclassd.xmph.nsg13_hv_pmos[ids] @n.xdut.xloop.xclassd.xmnl.nsg13_hv_nmos[ids]
.save @n.xdut.xloop.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xdut.xloop.xamp.xmncs.nsg13_hv_nmos[ids]
.save @n.xdut.xloop.xamp.xmnsf.nsg13_hv_nmos[ids] @n.xdut.xloop.xamp.xmpsf.nsg13_hv_pmos[ids]
.tran 1n {tend} uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7

* The six output devices' drain currents are summed, which bounds the largest of them.
let idd = -i(vsupply) - i(vsupply_core)
let iddd = -i(vsupply_core)
let device = abs(@n.xdut.xloop.xclassd.xmph.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xclassd.xmnl.nsg13_hv_nmos[ids])
let device = device + abs(@n.xdut.xloop.xamp.xmpcs.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xamp.xmncs.nsg13_hv_nmos[ids])
let device = device + abs(@n.xdut.xloop.xamp.xmnsf.nsg13_hv_nmos[ids]) + abs(@n.xdut.xloop.xamp.xmpsf.nsg13_hv_pmos[ids])
wrdata wave.txt idd iddd device v(vout)

* WINDOWS
* The first window is the end of the vddd-absent phase; the two others follow the shutdown.
let absent_start = tcore - 0.2u
let window1_start = tend - 1u
let window1_end = tend - 0.5u
echo "absent_start $&absent_start" > params.txt
echo "absent_end $&tcore" >> params.txt
echo "window1_start $&window1_start" >> params.txt
echo "window1_end $&window1_end" >> params.txt
echo "window2_start $&window1_end" >> params.txt
echo "window2_end $&tend" >> params.txt
.endc
.end
