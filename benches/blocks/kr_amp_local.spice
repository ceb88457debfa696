* kr_amp local-loop gain broken at each follower's drain, by double injection in AC
.include kr_amp_open.spice
.include $ROOT/spice/kr_bias.spice
.include $ROOT/spice/kr_sense.spice
.include $ROOT/benches/board.spice

* ONE COPY OF THE BENCH
* Two copies run side by side on the follower under test: a series voltage probe (mode 1) or a
* shunt current probe (mode 2) at its drain. kr_amp_open is kr_amp with the drains of MNSF and
* MPSF on ports of their own. scripts/amp_local.py writes it from the netlist under test and runs
* this deck once for each follower, with follower=1 (MNSF, below 1.3 V) or follower=2 (MPSF,
* above 1.1 V) and the set points where that follower serves.
.subckt local_copy vdd nreturn nforward preturn pforward nmode=0 pmode=0
ven en 0 {vdd}
venb enb 0 0
xbias vdd 0 en enb vref ib_amp ib_ampp ib_sense ib_comp kr_bias
xcomp_bias ib_comp ib_comp 0 0 sg13_hv_nmos w=10u l=1u

venvelope source 0 {vset/3}
xenvelope source vin board_envelope

* The hand-over latches hold either state near their thresholds, and the operating point
* finds no single solution, so the bench holds their outputs at the state that vset selects.
vnsf nsf_on 0 {vset < 1.3 ? vdd : 0}
vpsf psf_on 0 {vset > 1.1 ? vdd : 0}

xamp vdd 0 en enb ib_amp ib_ampp vref vin tap tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on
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
xv vdd v_nreturn v_nforward v_preturn v_pforward local_copy nmode={follower == 1 ? 1 : 0}
+ pmode={follower == 2 ? 1 : 0}
xi vdd i_nreturn i_nforward i_preturn i_pforward local_copy nmode={follower == 1 ? 2 : 0}
+ pmode={follower == 2 ? 2 : 0}

.param follower=1 vset=1.5 iamp=0
.nodeset v(xv.out)={vset} v(xi.out)={vset}
.options method=gear reltol=1e-4

* Sourcing runs up to what the 25 Ohm load draws at each set point, 92 mA at 2.3 V.
.control
set wr_singlescale
set follower = 1
foreach vs 0.5 1.2
  let full = 40*$vs
  let half = full/2
  set full = "$&full"
  set half = "$&half"
  foreach ia -40 -20 0 $half $full
    alterparam vset = $vs
    alterparam iamp = $ia
    reset
    op
    let out_v = v(xv.out)
    let out_i = v(xi.out)
    echo "operating_point $vs $ia $&out_v $&out_i"
    ac dec 20 1e5 1e10
    if $follower = 1
      let tv = -v(v_nreturn)/v(v_nforward)
      let forward = -i(v.xi.vprobe_n)
    else
      let tv = -v(v_preturn)/v(v_pforward)
      let forward = -i(v.xi.vprobe_p)
    end
    let ti = -(forward - 1)/forward
    let gain = (tv*ti - 1)/(tv + ti + 2)
    let gain_re = real(gain)
    let gain_im = imag(gain)
    wrdata local_{$vs}_{$ia}.txt gain_re gain_im
    destroy all
  end
end
.endc
.end
