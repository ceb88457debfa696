Kadrail bias start-up from all nodes at zero
.include $ROOT/benches/board.spice

.param ten=100n tend=2u

vsupply vdd 0 {vdd}
vsupply_core vddd 0 {vddd}

* ENABLE
* kr_seq's cell drives the level shifter, which drives the bias block as in the whole circuit.
venable enable_source 0 pwl(0 0 {ten} 0 {ten+0.2n} {vddd})
xdrive enable_source enable board_cell_output
xshift vdd vddd 0 enable en enb kr_lshift

xdut vdd 0 en enb vref ib_amp ib_ampp ib_sense ib_comp kr_bias

* MIRROR LOADS
* Each output sees the diode of its consumer. The meter on ib_amp is the measured current.
vmeter ib_amp ib_amp_load 0
xload_amp ib_amp_load ib_amp_load 0 0 sg13_hv_nmos w=4u l=1u
xload_sense ib_sense ib_sense 0 0 sg13_hv_nmos w=4u l=1u
xload_comp ib_comp ib_comp 0 0 sg13_hv_nmos w=4u l=1u
xload_ampp ib_ampp ib_ampp vdd vdd sg13_hv_pmos w=12u l=1u

.csparam ten={ten}
.csparam tend={tend}
.options method=gear reltol=1e-4
.save i(vmeter) v(vref)
.tran 1n {tend} uic

.control
run
let tstart = tend - 0.3u
meas tran ib_final avg i(vmeter) from=$&tstart to=$&tend
meas tran vref_final avg v(vref) from=$&tstart to=$&tend
let band_high = 1.05*ib_final
let band_low = 0.95*ib_final
let entry_low = -1
let entry_high = -1
meas tran entry_low when i(vmeter)=$&band_low cross=last
meas tran entry_high when i(vmeter)=$&band_high cross=last
if entry_low < 0
  echo "bias current never reached 95% of its final value"
  quit 1
end
let entry = entry_low
if entry_high > entry
  let entry = entry_high
end
let start_us = (entry - ten)*1e6
let ib_ua = ib_final*1e6
echo "start_us = $&start_us"
echo "ib_ua = $&ib_ua"
echo "vref_v = $&vref_final"
.endc
.end
