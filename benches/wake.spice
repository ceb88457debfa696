Kadrail wake-up from enable to 1.5 V with the sequencer on the 10 MHz clock
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice
.include $ROOT/spice/kadrail.spice

* The sequencer raises en_classd on the clock at 3.55 us and the first class-D edge follows within
* a few ns, so the record ends 1.7 us after that edge, where the measurement needs 1.5 us.
.param vset=1.5 ten=0.3u tend=5.3u

* SUPPLIES AND CLOCK
* The supplies ramp up from zero over 100 ns (uic), with en low.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})
vclock clock_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vreset reset_source 0 pwl(0 0 100n 0 101n {vddd})
venable enable_source 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
xdrive_clock clock_source clk board_logic
xdrive_reset reset_source rst_n board_logic
xdrive_enable enable_source en board_logic

xpackage vdd vddd vin vout lx die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx board_package
xpins en clk rst_n die_en die_clk die_rst_n die_gnd board_logic_pins

venvelope source 0 {vset/3}
xenvelope source vin board_envelope

xdut die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx die_en die_clk die_rst_n kadrail
xinductor lx vout board_inductor
xload vout 0 board_load

* INITIAL CONDITION
* Everything starts powered down with en low, so there is no bias, no amplifier and no inductor
* current. The comparator is unbiased and pwm is low.
.ic v(xdut.xcore.xloop.pwm)=0

.csparam ten={ten}
.csparam tend={tend}
.csparam vset={vset}
.csparam vdd_bench={vdd}
.csparam vddd_bench={vddd}
.options method=gear reltol=1e-4
.save v(vout) v(die_gnd) v(die_pvdd) v(die_pgnd) v(xdut.en_bias) v(xdut.en_amp) v(xdut.en_classd)
.save v(xdut.xcore.xloop.xclassd.gate_high) v(xdut.xcore.xloop.xclassd.gate_low)
.tran 2n {tend} uic

.control
* The bridges and the co-simulated sequencer make ngspice cut trtol from 7 to 1 for the whole
* circuit, which doubles the steps. Its default of 7 is restored here.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let en_bias = v(xdut.en_bias) - v(die_gnd)
let en_amp = v(xdut.en_amp) - v(die_gnd)
let en_classd = v(xdut.en_classd) - v(die_gnd)

* SWITCH DRIVE
* The class-D stage is judged by its switch gates, because lx rings with the coil when the
* amplifier first lifts vout.
let mph_drive = v(die_pvdd) - v(xdut.xcore.xloop.xclassd.gate_high)
let mnl_drive = v(xdut.xcore.xloop.xclassd.gate_low) - v(die_pgnd)
wrdata wave.txt v(vout) mph_drive mnl_drive en_bias en_amp en_classd
echo "ten $&ten" > params.txt
echo "vset $&vset" >> params.txt
echo "vdd $&vdd_bench" >> params.txt
echo "vddd $&vddd_bench" >> params.txt
.endc
.end
