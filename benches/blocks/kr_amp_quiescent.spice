* kr_amp quiescent current with no load, transient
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
.param vset=1.5

.control
set num_threads=1
foreach vs 0.5 1.5 2.3
  alterparam vset = $vs
  reset
  save vdd#branch @n.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xamp.xmncs.nsg13_hv_nmos[ids]
  tran 2n 1u 0 5n
  let ipcs = @n.xamp.xmpcs.nsg13_hv_pmos[ids]
  let incs = @n.xamp.xmncs.nsg13_hv_nmos[ids]
  meas tran idd avg i(vdd) from=0.8u to=1u
  meas tran ip avg ipcs from=0.8u to=1u
  meas tran in avg incs from=0.8u to=1u
  let iq = -idd*1000
  let ipm = ip*1000
  let inm = in*1000
  let tag = $vs*10
  echo "iq_ma_v$&tag = $&iq"
  echo "ipcs_ma_v$&tag = $&ipm"
  echo "incs_ma_v$&tag = $&inm"
  destroy all
end
.endc
.end
