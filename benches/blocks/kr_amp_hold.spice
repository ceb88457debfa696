* kr_amp holds 1.5 V into 25 Ohm with the class-D stage absent
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
iib 0 ib 20u
iibp ibp 0 20u
vrefsrc vrefs 0 0.4
rref vrefs vref 10k

* ENVELOPE SOURCE
* The envelope steps from 0.1 V to 0.5 V with a 10 ns edge, so the output passes both hand-over points.
vinsrc vins 0 pwl(0 0.1 0.5u 0.1 0.51u 0.5)
rin vins vin 1k

xamp vdd 0 en enb ib ibp vref vin tap tap out g_pcs g_nsf g_psf g_ncs kr_amp
rload out 0 25

.control
set num_threads=1
save out vin vdd#branch
tran 1n 4u 0 2n
meas tran vout avg v(out) from=3.5u to=4u
meas tran venv avg v(vin) from=3.5u to=4u
meas tran idd avg i(vdd) from=3.5u to=4u
let error_pct = 100*abs(vout - 3*venv)/(3*venv)
let iout = vout/25*1000
echo "vout_v = $&vout"
echo "iout_ma = $&iout"
echo "error_pct = $&error_pct"
.endc
.end
