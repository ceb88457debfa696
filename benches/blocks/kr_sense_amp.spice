kr_sense ratio in circuit, on the gates of kr_amp
.include corner.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/spice/kr_comp.spice
.param vset=1.5

* SUPPLY AND ENABLES
* Every node starts at zero and the supply and enables ramp over 100 ns (uic).
vsupply vdd 0 pwl(0 0 100n {vdd})
ven en_src 0 pwl(0 0 100n {vdd})
venb enb_src 0 0
xren en_src en 0 rppd w=1u l=4u
xrenb enb_src enb 0 rppd w=1u l=4u

* ENVELOPE
venvelope vin_src 0 {vset/3}
renvelope vin_src vin 1k

* BLOCKS
xbias vdd 0 en enb vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xamp vdd 0 en enb ib_amp ib_ampp vref vin tap tap out_die g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp
vamp out_die out 0
xsense vdd 0 en enb ib_sense out_die g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense_sense kr_sense
visense isense_sense isense 0
xcomp vdd 0 en enb ib_comp isense pwm kr_comp

* LOAD
* The amplifier alone carries a load current stepped from 0 to +20 mA (sourcing) and -10 mA
* (sinking) with 200 ns ramps.
iload out 0 pwl(0 0 3u 0 3.2u 20m 4u 20m 4.2u -10m 5u -10m 5.2u 0)
cload out 0 20p

.options method=gear reltol=1e-4
.save v(out) i(vamp) i(visense) v(nsf_on) v(psf_on)

.control
set failures = 0
foreach point 0.5 1.5 2.3
  alterparam vset = $point
  reset
  tran 1n 5.2u uic
  if time[length(time) - 1] < 5.19u
    echo "error: the run at $point V stopped early"
    quit 1
  end
  if $point eq 0.5
    set tag = "v05"
  end
  if $point eq 1.5
    set tag = "v15"
  end
  if $point eq 2.3
    set tag = "v23"
  end

  * OPERATING CHECKS
  meas tran out_mean avg v(out) from=2.5u to=3u
  meas tran nsf_min min v(nsf_on) from=2.5u to=5.2u
  meas tran nsf_max max v(nsf_on) from=2.5u to=5.2u
  meas tran psf_min min v(psf_on) from=2.5u to=5.2u
  meas tran psf_max max v(psf_on) from=2.5u to=5.2u
  * The check only asks that the amplifier regulates. Its accuracy belongs to kr_amp's benches.
  let out_error = abs(out_mean / $point - 1)
  let switch_moved = (nsf_max - nsf_min gt 0.5) + (psf_max - psf_min gt 0.5)
  echo "out_v_$tag = $&out_mean"
  if out_error > 0.1 | switch_moved > 0
    echo "error: out is not held at $point V with both follower switches still"
    let count = $failures + 1
    set failures = "$&count"
  end

  * RATIO
  meas tran amp_zero avg i(vamp) from=2.5u to=3u
  meas tran amp_source avg i(vamp) from=3.6u to=4u
  meas tran amp_sink avg i(vamp) from=4.6u to=5u
  meas tran sense_zero avg i(visense) from=2.5u to=3u
  meas tran sense_source avg i(visense) from=3.6u to=4u
  meas tran sense_sink avg i(visense) from=4.6u to=5u
  let ratio_source = (amp_source - amp_zero) / (sense_source - sense_zero)
  let ratio_sink = (amp_sink - amp_zero) / (sense_sink - sense_zero)
  let zero_ua = sense_zero * 1e6
  echo "isense_zero_ua_$tag = $&zero_ua"
  echo "ratio_src20_$tag = $&ratio_source"
  echo "ratio_snk10_$tag = $&ratio_sink"
end
if $failures > 0
  echo "error: $failures output voltages failed their operating checks"
  quit 1
end
.endc
.end
