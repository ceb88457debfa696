* kr_amp loop gain with the loop broken between tap and fb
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
vinsrc vins 0 {vset/3}
rin vins vin 1k

* LOOP BREAK
* The inductor closes the loop at DC only, and the test signal enters fb through the capacitor.
lbreak tap fb 1k
vtest test 0 dc 0 ac 1
ctest test fb 1

* HAND-OVER STATE
* The hand-over latches have two operating points between their trip points, so each run starts from the expected state.
.param nsfset={vset < 1.3 ? vdd : 0} psfset={vset > 1.1 ? vdd : 0}
.nodeset v(xamp.nsf_on)={nsfset} v(xamp.psf_on)={psfset} v(out)={vset}

xamp vdd 0 en enb ib ibp vref vin fb tap out g_pcs g_nsf g_psf g_ncs kr_amp
iload out 0 {vset/25}
.param vset=1.5

.control
set num_threads=1
foreach vs 0.5 1.2 1.5 2.3
  alterparam vset = $vs
  reset
  ac dec 40 1e4 1e9
  let loop = -v(tap)/v(fb)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let vdc = v(out)[0]
  let fc = -1
  meas ac fc when loopdb=0
  if fc > 0
    meas ac phc find loopph at=fc
    let pm = 180 + phc
    let fcm = fc/1e6
    let tag = $vs*10
    echo "fc_mhz_v$&tag = $&fcm"
    echo "pm_deg_v$&tag = $&pm"
  else
    echo "no crossover at $vs V"
  end
  destroy all
end
.endc
.end
