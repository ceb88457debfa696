Kadrail burst: enable, wake-up, envelope tracking and shutdown
.include $ROOT/benches/board.spice
.include $ROOT/spice/kr_core.spice
.include $ROOT/spice/kadrail.spice

.param ten=0.3u tstart=4u tstop=12u toff=13u tend=14.5u

* SUPPLIES AND CLOCK
* Every node starts at zero and the supplies ramp up over 100 ns (uic), because Newton's method
* and its stepped fallbacks do not find the running state of the whole circuit reliably.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})
vclock clock_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vreset reset_source 0 pwl(0 0 100n 0 101n {vddd})
venable enable_source 0 pwl(0 0 {ten} 0 {ten+1n} {vddd} {toff} {vddd} {toff+1n} 0)
xdrive_clock clock_source clk board_logic
xdrive_reset reset_source rst_n board_logic
xdrive_enable enable_source en board_logic

xpackage vdd vddd vin vout lx die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx board_package
xpins en clk rst_n die_en die_clk die_rst_n die_gnd board_logic_pins

* ENVELOPE
* Two tones (250 kHz and 1 MHz) are gated on for a whole number of periods of each, so the
* envelope starts and ends at its 1.2 V rest level without a step.
benvelope source 0 v = 0.4 + (0.2*sin(2*pi*250k*(time-tstart)) + 0.06*sin(2*pi*1Meg*(time-tstart)))*u(time-tstart)*u(tstop-time)
xenvelope source vin board_envelope

xdut die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx die_en die_clk die_rst_n kadrail
xinductor lx vout board_inductor
xload vout 0 board_load

* INITIAL CONDITION
* Everything starts powered down with en low, so the operating point has no bias, no amplifier
* and no inductor current. The comparator is unbiased and pwm is low.
.ic v(xdut.xcore.xloop.pwm)=0

.csparam ten={ten}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam toff={toff}
.csparam tend={tend}
.csparam vdd_bench={vdd}
.csparam vddd_bench={vddd}
.options method=gear reltol=1e-4
.save v(vout) v(lx) v(source) i(vsupply) i(vsupply_core)
.tran 2n {tend} uic

.control
* The bridges and the co-simulated sequencer make ngspice cut trtol from 7 to 1 for the whole
* circuit, which doubles the steps. Its default of 7 is restored here.
set xtrtol=7
run

* TRACKING DURING THE ENVELOPE
let window_start = tstart + 0.5u
let error = v(vout) - 3*v(source)
meas tran track rms error from=$&window_start to=$&tstop
let track_mv = 1000*track
echo "track_mv = $&track_mv"

* EFFICIENCY DURING THE ENVELOPE
let power_in = -vdd_bench*i(vsupply) - vddd_bench*i(vsupply_core)
let power_out = v(vout)*v(vout)/25
meas tran pin avg power_in from=$&window_start to=$&tstop
meas tran pout avg power_out from=$&window_start to=$&tstop
let efficiency_pct = 100*pout/pin
echo "efficiency_pct = $&efficiency_pct"

* SHUTDOWN
* After en falls the class-D stage stops at once and the amplifier and bias follow on the clock.
let settle = toff + 0.9u
meas tran lx_after_off max v(lx) from=$&settle to=$&tend
meas tran vout_end avg v(vout) from=$&settle to=$&tend
let vout_after_off_v = vout_end
let lx_after_off_v = lx_after_off
echo "vout_after_off_v = $&vout_after_off_v"
echo "lx_after_off_v = $&lx_after_off_v"
.endc
.end
