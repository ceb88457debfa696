* kr_amp outer loop gain broken between tap and fb, in AC
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/benches/board.spice

* BIAS
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xbias vdd 0 en enb vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xsense_bias ib_sense ib_sense 0 0 sg13_hv_nmos w=10u l=1u
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

venvelope source 0 {vset/3}
xenvelope source vin board_envelope

* HAND-OVER STATE
* The hand-over comparators are left out and the switch state is driven from the bench, so
* the operating point has a single solution. MNSF is in below 1.3 V, MPSF above 1.1 V.
vnsf nsf_on 0 {vset < 1.3 ? vdd : 0}
vpsf psf_on 0 {vset > 1.1 ? vdd : 0}

* LOOP BREAK
* fb is a gate, so a series voltage probe alone gives the loop gain.
xamp vdd 0 en enb ib_amp ib_ampp vin fb tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on
+ dn dn dp dp kr_amp_open
vprobe fb tap dc 0 ac 1

* SENSE REPLICAS
xreplica_pcs replica_pcs g_pcs vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xreplica_pcs_load replica_pcs replica_pcs 0 0 sg13_hv_nmos w=10u l=0.45u
xreplica_nsf vdd g_nsf out 0 sg13_hv_nmos w=3u l=0.45u
xreplica_psf replica_psf g_psf out out sg13_hv_pmos w=4u l=0.45u
xreplica_psf_load replica_psf replica_psf 0 0 sg13_hv_nmos w=10u l=0.45u
xreplica_ncs replica_ncs g_ncs 0 0 sg13_hv_nmos w=8u l=0.45u
xreplica_ncs_load replica_ncs replica_ncs vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2

* OUTPUT AND LOAD
* DC load on a bench current sink, class-D stage off, about 20 pF left at lx (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p
iload vout 0 {load*vset/25}

.param vset=1.5 load=0
.nodeset v(out)={vset} v(vout)={vset}
.options method=gear reltol=1e-4

.control
let worst = 1000
let failures = 0
foreach ld 0 1
  foreach vs 0.5 1.2 1.5 2.3
    alterparam vset = $vs
    alterparam load = $ld
    reset
    op
    let vdc = v(out)
    set vdc_text = "$&vdc"
    ac dec 40 1e3 1e10
    let tag = 10*$vs + 100*$ld
    set label = "$&tag"
    let gain = -v(tap)/v(fb)
    let gaindb = db(gain)
    let phase = 180/pi*cph(gain)
    let lowphase = phase[0]
    let vdc = $vdc_text
    if abs(lowphase) gt 100 or abs(vdc - $vs) gt 0.05
      echo "ERROR: loop at $vs V, load $ld starts at $&lowphase deg with out at $&vdc V"
      let failures = failures + 1
    end
    * Every unity-gain crossing counts. The margin at a crossing is the distance of its phase
    * from -180 deg modulo 360. A loop whose gain crosses the negative real axis left of -1
    * more often one way than the other encircles -1 and fails whatever its crossings read.
    let wrapped = phase - 360*floor(phase/360 + 0.5)
    let re = real(gain)
    let im = imag(gain)
    let points = length(gaindb)
    let margin = 180
    let fc = 0
    let count = 1
    let encircle = 0
    let index = 1
    while index lt points
      let g0 = gaindb[index - 1]
      let g1 = gaindb[index]
      let w0 = wrapped[index - 1]
      let w1 = wrapped[index]
      if g0*g1 le 0 and g0 ne g1
        let count = count + 1
        let share = g0/(g0 - g1)
        let wc = w0 + share*(w1 - w0)
        if abs(w1 - w0) gt 180
          let wc = w1
        end
        let candidate = 180 - abs(wc)
        if candidate lt margin
          let margin = candidate
          let fc = real(frequency[index])/1e6
        end
      end
      let i0 = im[index - 1]
      let i1 = im[index]
      if i0*i1 lt 0
        let axis = re[index - 1] + (re[index] - re[index - 1])*i0/(i0 - i1)
        if axis lt -1
          let encircle = encircle + (i1 - i0)/abs(i1 - i0)
        end
      end
      let index = index + 1
    end
    if encircle ne 0
      let margin = -1
      echo "ERROR: loop encircles -1"
      let failures = failures + 1
    end
    if count eq 1
      echo "ERROR: no unity-gain crossing at $vs V, load $ld"
      let failures = failures + 1
    end
    echo "pm_deg_{$label} = $&margin"
    echo "fc_mhz_{$label} = $&fc"
    if margin lt worst
      let worst = margin
    end
    destroy all
  end
end
echo "pm_min_deg = $&worst"
if failures gt 0
  quit 1
end
.endc
.end
