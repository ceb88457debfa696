* kr_amp holding its DC load alone at the current limits, class-D stage off
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/benches/board.spice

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

* ENVELOPE AND LOAD
* Four 2 us steps: 1.5 V sourcing 60 mA, 2.3 V sourcing 92 mA, 2.4 V sinking 40 mA and
* 0.3 V sinking 40 mA. The load moves on a bench current source with 100 ns edges.
venvelope source 0 pwl(0 0.5 2u 0.5 2.1u {2.3/3} 4u {2.3/3} 4.1u 0.8 6u 0.8 6.1u 0.1 8u 0.1)
xenvelope source vin board_envelope
iload vout 0 pwl(0 0 0.5u 0 0.6u 60m 2u 60m 2.1u 92m 4u 92m 4.1u -40m 6u -40m 6.1u -40m 8u -40m)

xamp vdd 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp

* OUTPUT
* Class-D stage off, its switch node left with about 20 pF of junctions (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p

.options method=gear reltol=1e-4
.save v(vout) v(vin)
.tran 2n 8u uic

.control
run
let ends = vector(4)
let ends[0] = 2u
let ends[1] = 4u
let ends[2] = 6u
let ends[3] = 8u
let targets = vector(4)
let targets[0] = 1.5
let targets[1] = 2.3
let targets[2] = 2.4
let targets[3] = 0.3
let labels = vector(4)
let labels[0] = 15
let labels[1] = 23
let labels[2] = 24
let labels[3] = 3
let worst = 0
let index = 0
while index lt 4
  let stop = ends[index]
  let start = stop - 0.3u
  let vout_mean = -100
  meas tran vout_mean avg v(vout) from=start to=stop
  if vout_mean lt -99
    echo "ERROR: no output average in step $&index"
    quit 1
  end
  let target = targets[index]
  let error_pct = 100*(vout_mean - target)/target
  let tag = labels[index]
  echo "vout_v$&tag = $&vout_mean"
  echo "error_pct_v$&tag = $&error_pct"
  if abs(error_pct) gt worst
    let worst = abs(error_pct)
  end
  let index = index + 1
end
echo "error_pct_max = $&worst"
.endc
.end
