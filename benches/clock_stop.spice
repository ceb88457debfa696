Kadrail class-D shutdown with the clock stopped at the en fall
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice
.include $ROOT/spice/kadrail.spice

.param vset=1.5 ten=0.3u toff=4.1u tend=4.6u

* SUPPLIES AND CLOCK
* The clock stops at the en fall, so only the asynchronous path can turn the class-D stage off.
* Every node starts at zero and the supplies ramp up over 100 ns (uic), because Newton's method
* and its stepped fallbacks do not find the running state of the whole circuit reliably.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})
vclock clock_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n 40)
vreset reset_source 0 pwl(0 0 100n 0 101n {vddd})
venable enable_source 0 pwl(0 0 {ten} 0 {ten+1n} {vddd} {toff} {vddd} {toff+1n} 0)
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
* Everything starts powered down with en low; pwm is low. After the en fall the inductor current
* freewheels through the switches' junctions, so the switches are judged by their gates.
.ic v(xdut.xcore.xloop.pwm)=0

.csparam toff={toff}
.csparam tend={tend}
.csparam vdd_bench={vdd}
.options method=gear reltol=1e-4
.save v(clk) v(die_pvdd) v(die_pgnd) v(xdut.xcore.xloop.xclassd.gate_high) v(xdut.xcore.xloop.xclassd.gate_low)
.save @n.xdut.xcore.xloop.xclassd.xmph.nsg13_hv_pmos[ids] @n.xdut.xcore.xloop.xclassd.xmnl.nsg13_hv_nmos[ids]
.tran 2n {tend} uic

.control
* The bridges and the co-simulated sequencer make ngspice cut trtol from 7 to 1 for the whole
* circuit, which doubles the steps. Its default of 7 is restored here.
set xtrtol=7
run
let switch_current = abs(@n.xdut.xcore.xloop.xclassd.xmph.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xloop.xclassd.xmnl.nsg13_hv_nmos[ids])
meas tran running max switch_current from=3.8u to=$&toff
let check_start = toff + 100n
meas tran leftover max switch_current from=$&check_start to=$&tend
meas tran clock_after max v(clk) from=$&toff to=$&tend
let gate_high_drive = v(die_pvdd) - v(xdut.xcore.xloop.xclassd.gate_high)
let gate_low_drive = v(xdut.xcore.xloop.xclassd.gate_low) - v(die_pgnd)
meas tran mph_gate_below_vdd max gate_high_drive from=$&check_start to=$&tend
meas tran mnl_gate_above_gnd max gate_low_drive from=$&check_start to=$&tend
let switch_running_ma = 1000*running
let switch_after_100ns_ua = 1e6*leftover

* The check means nothing unless the stage was switching when en fell.
if switch_running_ma < 10
  echo "the class-D stage was not switching before the en fall"
  quit 1
end
echo "switch_running_ma = $&switch_running_ma"
echo "switch_after_100ns_ua = $&switch_after_100ns_ua"
echo "mph_gate_below_vdd_v = $&mph_gate_below_vdd"
echo "mnl_gate_above_gnd_v = $&mnl_gate_above_gnd"
echo "clock_after_off_v = $&clock_after"
.endc
.end
