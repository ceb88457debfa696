* kr_amp output impedance by injected current, closed loop on its own gain resistors
.include $ROOT/spice/kr_amp.spice

.param vset=1.5 iload={vset/25} iprobe=2m tpre=0.9u tend={tpre+1u}

* SUPPLY AND BIAS
* Supply, enable and bias currents ramp up from zero over 100 ns (uic) and the amplifier
* settles before the record.
vsupply vdd 0 pwl(0 0 100n {vdd})
venable en 0 pwl(0 0 100n {vdd})
venable_bar enb 0 0
ibias 0 ib pwl(0 0 100n 20u)
ibias_p ibp 0 pwl(0 0 100n 20u)
vref_source vref_in 0 0.4
rref vref_in vref 10k

* ENVELOPE SOURCE
venvelope envelope 0 {vset/3}
rin envelope vin 1k

xamp vdd 0 en enb ib ibp vref vin tap tap vout g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp

* DC LOAD
* A bench sink ramped in after the amplifier holds. A load present from the start parks the
* loop in the wrong follower regime at the slow corners.
isink vout 0 pwl(0 0 0.3u 0 0.7u {iload})

* PROBE CURRENTS
* Three tones at 1, 5 and 10 MHz share one record of exactly one period of the lowest.
iprobe1 0 vout sin(0 {iprobe} 1Meg)
iprobe5 0 vout sin(0 {iprobe} 5Meg)
iprobe10 0 vout sin(0 {iprobe} 10Meg)

.csparam tpre={tpre}
.csparam tend={tend}
.csparam iprobe={iprobe}
.csparam vset={vset}
.options method=gear reltol=1e-4
.save v(vout) v(nsf_on) v(psf_on)
.tran 0.5n {tend} 0 2n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(vout) v(nsf_on) v(psf_on)
wrdata wave.txt v(vout) v(nsf_on) v(psf_on)
echo "tpre $&tpre" > params.txt
echo "tend $&tend" >> params.txt
echo "vset $&vset" >> params.txt
echo "iprobe $&iprobe" >> params.txt
.endc
.end
