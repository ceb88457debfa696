* kr_amp output impedance by injected current, class-D stage off, DC load on a current sink
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/benches/board.spice

.param vset=1.5 load=0 iprobe=2m tramp=0.6u tpre=1.2u tend={tpre+1u}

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

* SENSE REPLICAS
* Stand-ins for the kr_sense replicas at 1/100 of each output device.
xreplica_pcs replica_pcs g_pcs vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xreplica_pcs_load replica_pcs replica_pcs 0 0 sg13_hv_nmos w=10u l=0.45u
xreplica_nsf vdd g_nsf out 0 sg13_hv_nmos w=3u l=0.45u
xreplica_psf replica_psf g_psf out out sg13_hv_pmos w=4u l=0.45u
xreplica_psf_load replica_psf replica_psf 0 0 sg13_hv_nmos w=10u l=0.45u
xreplica_ncs replica_ncs g_ncs 0 0 sg13_hv_nmos w=8u l=0.45u
xreplica_ncs_load replica_ncs replica_ncs vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2

* OUTPUT AND LOAD
* Class-D stage off, its switch node left with about 20 pF of junctions (estimate). The DC
* load of vset/25 Ohm is ramped in on a bench current sink from 0.6 us to 0.8 us.
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p
isink vout 0 pwl(0 0 {tramp} 0 {tramp+0.2u} {load*vset/25})

* PROBE CURRENTS
* Three tones at 1, 5 and 10 MHz share one record of exactly one period of the lowest.
iprobe1 0 vout sin(0 {iprobe} 1Meg)
iprobe5 0 vout sin(0 {iprobe} 5Meg)
iprobe10 0 vout sin(0 {iprobe} 10Meg)

.csparam tpre={tpre}
.csparam tend={tend}
.csparam iprobe={iprobe}
.csparam vdd={vdd}
.options method=gear reltol=1e-4
.save v(vout) v(nsf_on) v(psf_on)
.tran 0.5n {tend} 0 1n uic

.control
let failures = 0
foreach ld 0 1
  foreach vs 0.5 1.5 2.3
    alterparam vset = $vs
    alterparam load = $ld
    reset
    run
    linearize v(vout) v(nsf_on) v(psf_on)
    let span = tend - tpre
    let frequencies = vector(3)
    let frequencies[0] = 1e6
    let frequencies[1] = 5e6
    let frequencies[2] = 10e6
    let impedance = vector(3)
    let index = 0
    while index lt 3
      let omega = 2*pi*frequencies[index]
      let in_phase = v(vout)*sin(omega*time)
      let quadrature = v(vout)*cos(omega*time)
      meas tran part_sin integ in_phase from=$&tpre to=$&tend
      meas tran part_cos integ quadrature from=$&tpre to=$&tend
      let impedance[index] = 2*sqrt(part_sin^2 + part_cos^2)/span/iprobe
      let index = index + 1
    end
    let vout_mean = -1
    meas tran vout_mean avg v(vout) from=$&tpre to=$&tend
    meas tran nsf_low min v(nsf_on) from=$&tpre to=$&tend
    meas tran nsf_high max v(nsf_on) from=$&tpre to=$&tend
    meas tran psf_low min v(psf_on) from=$&tpre to=$&tend
    meas tran psf_high max v(psf_on) from=$&tpre to=$&tend
    let tag = 10*$vs + 100*$ld
    set label = "$&tag"
    let z1 = impedance[0]
    let z5 = impedance[1]
    let z10 = impedance[2]
    let mean_error_pct = 100*(vout_mean - $vs)/$vs
    echo "z1m_ohm_{$label} = $&z1"
    echo "z5m_ohm_{$label} = $&z5"
    echo "z10m_ohm_{$label} = $&z10"
    echo "mean_error_pct_{$label} = $&mean_error_pct"
    if abs(mean_error_pct) gt 2
      echo "ERROR: out is not within 2% of its set point at $vs V, load $ld"
      let failures = failures + 1
    end
    if nsf_high - nsf_low gt vdd/2 or psf_high - psf_low gt vdd/2
      echo "ERROR: a hand-over switch moved during the record at $vs V, load $ld"
      let failures = failures + 1
    end
    destroy all
  end
end
if failures gt 0
  quit 1
end
.endc
.end
