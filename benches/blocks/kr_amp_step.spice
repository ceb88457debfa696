* kr_amp load current steps of 20 mA sourced and sunk at 1.2 V and 1.5 V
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

* LOAD STEPS
* Sourced 20 mA from 0.3 us to 0.8 us, then sunk 20 mA from 1.1 us to 1.6 us, 2 ns edges.
iload out 0 pwl(0 0 0.3u 0 0.302u 20m 0.8u 20m 0.802u 0 1.1u 0 1.102u -20m 1.6u -20m 1.602u 0)
.param vset=1.5

.control
set num_threads=1
foreach vs 1.2 1.5
  alterparam vset = $vs
  reset
  save out
  tran 0.5n 1.9u 0 1n
  let tag = $vs*10
  meas tran v0 avg v(out) from=0.2u to=0.3u
  meas tran vsrc_min min v(out) from=0.3u to=0.8u
  meas tran vsrc_end avg v(out) from=0.7u to=0.8u
  meas tran ring_src pp v(out) from=0.6u to=0.8u
  meas tran vsnk_max max v(out) from=1.1u to=1.6u
  meas tran vsnk_end avg v(out) from=1.5u to=1.6u
  meas tran ring_snk pp v(out) from=1.4u to=1.6u
  let dip = (v0 - vsrc_min)*1000
  let bump = (vsnk_max - v0)*1000
  let ringa = ring_src*1000
  let ringb = ring_snk*1000
  let dca = (v0 - vsrc_end)*1000
  let dcb = (vsnk_end - v0)*1000
  echo "source_dip_mv_v$&tag = $&dip"
  echo "source_ring_pp_mv_v$&tag = $&ringa"
  echo "source_dc_mv_v$&tag = $&dca"
  echo "sink_bump_mv_v$&tag = $&bump"
  echo "sink_ring_pp_mv_v$&tag = $&ringb"
  echo "sink_dc_mv_v$&tag = $&dcb"
  destroy all
end
.endc
.end
