* kr_amp 2 mA load steps with 0.5 ns edges and no DC load, class-D stage off
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/benches/board.spice

.param vset=2.3

* SUPPLIES AND ENABLES
* Every node starts at zero and the supplies ramp (uic). The amplifier is enabled at 150 ns.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_core vddd 0 pwl(0 0 100n {vddd})
venable enable 0 pwl(0 0 150n 0 150.2n {vddd})
xdrive enable en_amp board_cell_output
xshift_bias vdd vddd 0 vddd bias_on bias_off kr_lshift
xshift_amp vdd vddd 0 en_amp amp_on amp_off kr_lshift
xbias vdd 0 bias_on bias_off vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xsense_bias ib_sense ib_sense 0 0 sg13_hv_nmos w=10u l=1u
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

venvelope source 0 {vset/3}
xenvelope source vin board_envelope

xamp vdd 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp

* OUTPUT AND LOAD STEP
* 2 mA sourced at 1.2 us and released at 1.5 us, 0.5 ns edges. Class-D stage off, about
* 20 pF left at lx (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p
istep vout 0 pwl(0 0 1.2u 0 1.2005u 2m 1.5u 2m 1.5005u 0)

.options method=gear reltol=1e-4
.save v(vout)
.tran 0.1n 1.8u 0 0.2n uic

.control
foreach vs 0.5 1.5 2.3
  alterparam vset = $vs
  reset
  run
  let tag = 10*$vs
  set label = "$&tag"
  let before = -1
  meas tran before avg v(vout) from=1.1u to=1.2u
  if before lt 0
    echo "ERROR: no output before the step at $vs V"
    quit 1
  end
  meas tran ring_on pp v(vout) from=1.21u to=1.5u
  meas tran ring_off pp v(vout) from=1.51u to=1.8u
  meas tran dip min v(vout) from=1.2u to=1.5u
  let ring_on_mv = 1000*ring_on
  let ring_off_mv = 1000*ring_off
  let dip_mv = 1000*(before - dip)
  echo "dip_mv_v{$label} = $&dip_mv"
  echo "ring_pp_mv_v{$label} = $&ring_on_mv"
  echo "ring_release_pp_mv_v{$label} = $&ring_off_mv"
  destroy all
end
.endc
.end
