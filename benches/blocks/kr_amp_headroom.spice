* kr_amp source and sink capability at vdd = 3.0 V, class-D stage off
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/benches/board.spice

* SUPPLIES AND ENABLES
* The capability rows hold at the lowest supply, so vdd is 3.0 V at every corner.
.param vlow=3.0
vsupply vdd 0 pwl(0 0 100n {vlow})
vsupply_core vddd 0 pwl(0 0 100n {vddd})
venable enable 0 pwl(0 0 150n 0 150.2n {vddd})
xdrive enable en_amp board_cell_output
xshift_bias vdd vddd 0 vddd bias_on bias_off kr_lshift
xshift_amp vdd vddd 0 en_amp amp_on amp_off kr_lshift
xbias vdd 0 bias_on bias_off vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

* ENVELOPE
* The output starts 0.3 V below its level and rises to it between 1.0 and 1.2 us, so 1.3 V
* is reached from below with both followers switched in.
venvelope source 0 pwl(0 {(vset - 0.3)/3} 1u {(vset - 0.3)/3} 1.2u {vset/3})
xenvelope source vin board_envelope

xamp vdd 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp
xsense vdd 0 amp_on amp_off ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xsense_load isense isense 0 0 sg13_hv_nmos w=20u l=1u ng=2

* OUTPUT AND LOAD
* The load current ramps from zero at 1.5 us to ipeak at 4 us. Class-D stage off, its switch
* node left with about 20 pF of junctions (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p
iload vout 0 pwl(0 0 1.5u 0 4u {ipeak})

.param vset=1.5 ipeak=0.12
.options method=gear reltol=1e-4
.save v(out) v(nsf_on) v(psf_on)

.control
let failures = 0
foreach case 1 2 3 4 5 6
  if $case = 1
    alterparam vset = 1.3
    alterparam ipeak = 0.12
    let vs = 1.3
    let ip = 0.12
  end
  if $case = 2
    alterparam vset = 1.5
    alterparam ipeak = 0.12
    let vs = 1.5
    let ip = 0.12
  end
  if $case = 3
    alterparam vset = 2.3
    alterparam ipeak = 0.15
    let vs = 2.3
    let ip = 0.15
  end
  if $case = 4
    alterparam vset = 0.3
    alterparam ipeak = -0.08
    let vs = 0.3
    let ip = -0.08
  end
  if $case = 5
    alterparam vset = 1.2
    alterparam ipeak = -0.08
    let vs = 1.2
    let ip = -0.08
  end
  if $case = 6
    alterparam vset = 2.4
    alterparam ipeak = -0.08
    let vs = 2.4
    let ip = -0.08
  end
  reset
  tran 2n 4u 0 uic
  let band = 0.02*vs
  let error = v(out) - vs
  meas tran settled avg error from=1.4u to=1.5u
  if abs(settled) gt band
    echo "ERROR: out is $&settled V from its level before the load ramp"
    let failures = failures + 1
  end
  * The capability is the load current when out first leaves the 2% band. A measure that
  * finds no crossing prints an error line, so the crossing is looked for first.
  let tleave = 4u
  if ip gt 0
    let outside = (error lt -band) * (time gt 1.5u)
  else
    let outside = (error gt band) * (time gt 1.5u)
  end
  if abs(settled) gt band
    let tleave = 1.5u
  end
  if abs(settled) le band and vecmax(outside) gt 0.5
    if ip gt 0
      meas tran tleave when error=-$&band fall=1 from=1.5u
    else
      meas tran tleave when error=$&band rise=1 from=1.5u
    end
  end
  let current = 1000*abs(ip)*(tleave - 1.5u)/2.5u
  let tag = 10*vs
  if ip gt 0
    echo "source_ma_v$&tag = $&current"
  else
    echo "sink_ma_v$&tag = $&current"
  end
  destroy all
end
if failures gt 0
  quit 1
end
.endc
.end
