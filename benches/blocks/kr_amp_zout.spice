* kr_amp output impedance by injected current, class-D stage absent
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

* HAND-OVER STATE
* The hand-over latches have two operating points between their trip points, so each run starts from the expected state.
.param nsfset={vset < 1.3 ? vdd : 0} psfset={vset > 1.1 ? vdd : 0}
.nodeset v(xamp.nsf_on)={nsfset} v(xamp.psf_on)={psfset} v(out)={vset}

xamp vdd 0 en enb ib ibp vref vin tap tap out g_pcs g_nsf g_psf g_ncs kr_amp

* LOAD AND TEST CURRENT
* Figures are tagged by ten times vset, plus 100 at full DC load.
iload out 0 {load*vset/25}
itest 0 out dc 0 ac 1
.param vset=1.5 load=0

.control
set num_threads=1
foreach ld 0 1
  foreach vs 0.5 1.2 1.5 2.3
    alterparam vset = $vs
    alterparam load = $ld
    reset
    ac lin 10 1e6 10e6
    let zmag = mag(v(out))
    let z1 = zmag[0]
    let z5 = zmag[4]
    let z10 = zmag[9]
    let tag = $vs*10 + 100*$ld
    echo "z1m_ohm_v$&tag = $&z1"
    echo "z5m_ohm_v$&tag = $&z5"
    echo "z10m_ohm_v$&tag = $&z10"
    destroy all
  end
end
.endc
.end
