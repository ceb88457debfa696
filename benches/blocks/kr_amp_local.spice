* kr_amp local-loop gain broken at each follower's drain, by double injection in AC
.include corner.spice
.include $ROOT/spice/kr_amp.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/benches/board.spice

* ONE COPY OF THE BENCH
* Four copies run side by side, one for each follower and probe: a series voltage probe
* (mode 1) or a shunt current probe (mode 2) at the follower's drain. The hand-over
* comparators are left out and the switch state is driven from the bench, so the operating
* point has a single solution. MNSF is in below 1.3 V, MPSF above 1.1 V.
.subckt local_copy vdd nreturn nforward preturn pforward nmode=0 pmode=0
ven en 0 {vdd}
venb enb 0 0
xbias vdd 0 en enb vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

venvelope source 0 {vset/3}
xenvelope source vin board_envelope
vnsf nsf_on 0 {vset < 1.3 ? vdd : 0}
vpsf psf_on 0 {vset > 1.1 ? vdd : 0}

xamp vdd 0 en enb ib_amp ib_ampp vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on psf_off
+ nreturn nforward preturn pforward kr_amp_open
vprobe_n nforward nreturn dc 0 ac {nmode == 1 ? 1 : 0}
iprobe_n 0 nreturn dc 0 ac {nmode == 2 ? 1 : 0}
vprobe_p pforward preturn dc 0 ac {pmode == 1 ? 1 : 0}
iprobe_p 0 preturn dc 0 ac {pmode == 2 ? 1 : 0}

* CURRENT SENSE
* kr_sense loads the four gates and out as in the whole circuit. A diode stands for the
* comparator input.
xsense vdd 0 en enb ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xsense_load isense isense 0 0 sg13_hv_nmos w=20u l=1u ng=2

* OUTPUT AND LOAD
* The amplifier current is set by a bench current sink alone, because a resistive load
* would damp the local loops. Class-D stage off, about 20 pF left at lx (estimate).
xpads out vout board_bondpair
xinductor lx vout board_inductor
clx lx 0 20p
iload vout 0 {iamp*1m}
.ends local_copy

vsupply vdd 0 {vdd}
xnv vdd nv_return nv_forward nv_preturn nv_pforward local_copy nmode=1
xni vdd ni_return ni_forward ni_preturn ni_pforward local_copy nmode=2
xpv vdd pv_nreturn pv_nforward pv_return pv_forward local_copy pmode=1
xpi vdd pi_nreturn pi_nforward pi_return pi_forward local_copy pmode=2

.param vset=1.5 iamp=0
.nodeset v(xnv.out)={vset} v(xni.out)={vset} v(xpv.out)={vset} v(xpi.out)={vset}
.options method=gear reltol=1e-4

.control
let worst = 1000
let failures = 0
let cases = 0
foreach vs 0.5 1.2 1.5 2.3
  foreach ia -40 -20 0 20 92
    alterparam vset = $vs
    alterparam iamp = $ia
    reset
    ac dec 40 1e5 1e10
    let vtag = 10*$vs
    let itag = abs($ia)
    set vlabel = "$&vtag"
    set ilabel = "$&itag"
    if $ia lt 0
      set ilabel = "sink{$ilabel}"
    else
      set ilabel = "source{$ilabel}"
    end
    foreach loop 1 2
      if $loop = 1
        set lname = "mnsf"
        let active = $vs lt 1.3
        let tv = -v(nv_return)/v(nv_forward)
        let iforward = -i(v.xni.vprobe_n)
      else
        set lname = "mpsf"
        let active = $vs gt 1.1
        let tv = -v(pv_return)/v(pv_forward)
        let iforward = -i(v.xpi.vprobe_p)
      end
      if active
        let cases = cases + 1
        let ti = -(iforward - 1)/iforward
        let gain = (tv*ti - 1)/(tv + ti + 2)
        let gaindb = db(gain)
        let phase = 180/pi*cph(gain)
        let lowphase = phase[0]
        if abs(lowphase) gt 100
          echo "ERROR: {$lname} loop at $vs V and $ia mA starts at $&lowphase deg, not near zero"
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
        let peak = vecmax(gaindb)
        echo "pm_deg_{$lname}_v{$vlabel}_{$ilabel} = $&margin"
        echo "fc_mhz_{$lname}_v{$vlabel}_{$ilabel} = $&fc"
        if count eq 1
          echo "no unity-gain crossing, {$lname} loop at $vs V and $ia mA, peak gain $&peak dB"
        end
        if margin lt worst
          let worst = margin
        end
      end
    end
    destroy all
  end
end
echo "local_cases = $&cases"
echo "local_pm_min_deg = $&worst"
if failures gt 0
  quit 1
end
.endc
.end
