* kr_amp idle currents with no load on a staircase of output voltages
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_lshift.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/benches/board.spice

* SUPPLIES AND ENABLES
* Every node starts at zero and the supplies ramp (uic). The amplifier draws from its own
* supply source, so the figure excludes kr_bias.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_amp vdd vdd_amp 0
vsupply_core vddd 0 pwl(0 0 100n {vddd})
venable enable 0 pwl(0 0 150n 0 150.2n {vddd})
xdrive enable en_amp board_cell_output
xshift_bias vdd vddd 0 vddd bias_on bias_off kr_lshift
xshift_amp vdd vddd 0 en_amp amp_on amp_off kr_lshift
xbias vdd 0 bias_on bias_off vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

* ENVELOPE
* Output steps 0.5, 1.2, 1.5, 2.3 V with 100 ns edges, 2 us each. 1.2 V is reached from below,
* so both followers are switched in there.
venvelope source 0 pwl(0 {0.5/3} 2u {0.5/3} 2.1u 0.4 4u 0.4 4.1u 0.5 6u 0.5 6.1u {2.3/3} 8u {2.3/3})
xenvelope source vin board_envelope

xamp vdd_amp 0 amp_on amp_off ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp

* CURRENT SENSE
* kr_sense loads the gates and out as in the whole circuit, and a diode stands for the
* comparator input.
xsense vdd 0 amp_on amp_off ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xsense_load isense isense 0 0 sg13_hv_nmos w=20u l=1u ng=2

* OUTPUT
* No load. Class-D stage off, its switch node left with about 20 pF of junctions (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p

.csparam vdd={vdd}
.options method=gear reltol=1e-4
.save v(vout) v(nsf_on) v(psf_on) i(vsupply_amp)
.save @n.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xamp.xmncs.nsg13_hv_nmos[ids]
.tran 2n 8u uic

.control
run
let source_current = abs(@n.xamp.xmpcs.nsg13_hv_pmos[ids])
let sink_current = abs(@n.xamp.xmncs.nsg13_hv_nmos[ids])
let supply_current = i(vsupply_amp)
let ends = vector(4)
let ends[0] = 2u
let ends[1] = 4u
let ends[2] = 6u
let ends[3] = 8u
let levels = vector(4)
let levels[0] = 5
let levels[1] = 12
let levels[2] = 15
let levels[3] = 23
let index = 0
while index lt 4
  let stop = ends[index]
  let start = stop - 0.5u
  let tag = levels[index]
  let vout_mean = -1
  meas tran vout_mean avg v(vout) from=start to=stop
  meas tran nsf_state avg v(nsf_on) from=start to=stop
  meas tran psf_state avg v(psf_on) from=start to=stop
  meas tran idd avg supply_current from=start to=stop
  meas tran ipcs avg source_current from=start to=stop
  meas tran incs avg sink_current from=start to=stop
  if vout_mean lt 0
    echo "ERROR: no output average at level $&tag"
    quit 1
  end
  * The band is wide enough for the input offset of a mismatch sample times the gain of 3.
  if abs(vout_mean - tag/10) gt 0.1*tag/10
    echo "ERROR: out is $&vout_mean V at level $&tag, so the amplifier does not hold it"
    quit 1
  end
  let iq = 1000*idd
  let ipcs_ma = 1000*ipcs
  let incs_ma = 1000*incs
  let nsf_on_high = nsf_state gt vdd/2
  let psf_on_high = psf_state gt vdd/2
  echo "vout_v$&tag = $&vout_mean"
  echo "iq_ma_v$&tag = $&iq"
  echo "ipcs_ma_v$&tag = $&ipcs_ma"
  echo "incs_ma_v$&tag = $&incs_ma"
  echo "nsf_on_v$&tag = $&nsf_on_high"
  echo "psf_on_v$&tag = $&psf_on_high"
  if tag = 12
    let idle_pcs_ma = ipcs_ma
    let idle_ncs_ma = incs_ma
  end
  let index = index + 1
end

* The class-AB replicas are MPCS/40 and MNCS/40 at the 50 uA of each pair device.
let idle_design_ma = 2
echo "idle_pcs_ma = $&idle_pcs_ma"
echo "idle_ncs_ma = $&idle_ncs_ma"
echo "idle_design_ma = $&idle_design_ma"
let ratio_pcs = idle_pcs_ma/idle_design_ma
let ratio_ncs = idle_ncs_ma/idle_design_ma
echo "idle_pcs_ratio = $&ratio_pcs"
echo "idle_ncs_ratio = $&ratio_ncs"
.endc
.end
