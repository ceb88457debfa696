kr_sense sensed ratio against copies of the four output devices
.include $ROOT/spice/kr_sense.spice
.include $ROOT/spice/kr_comp.spice
.param vset=1.5 nsf_state=0 psf_state=1

* SUPPLY, ENABLES AND BIAS
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
venb enb_src 0 0
ren en_src en 50
renb enb_src enb 50
isense_bias vdd ib_sense dc 20u
icomp_bias vdd ib_comp dc 20u

* FOLLOWER STATES
vnsf nsf_src 0 {vdd*nsf_state}
vpsf psf_src 0 {vdd*psf_state}
rnsf nsf_src nsf_on 1k
rpsf psf_src psf_on 1k

* OUTPUT
* The amplifier holds out, so out is a stiff source here.
vout out_src 0 {vset}
rout out_src out 0.1

* OUTPUT DEVICES
* Copies of the kr_amp devices. Each common-source drain sits at out through its own ammeter, and
* each follower drain sits at the common-source gate it feeds in kr_amp.
xmpcs pcs_drain g_pcs vdd vdd sg13_hv_pmos w=3000u l=0.45u ng=300
vipcs pcs_drain out 0
xmncs ncs_drain g_ncs 0 0 sg13_hv_nmos w=800u l=0.45u ng=80
vincs out ncs_drain 0
xmnsf nsf_drain g_nsf out 0 sg13_hv_nmos w=300u l=0.45u ng=30
vinsf g_pcs nsf_link 0
rnsf_link nsf_link nsf_drain {nsf_state > 0.5 ? 1 : 1g}
xmpsf psf_drain g_psf out out sg13_hv_pmos w=400u l=0.45u ng=40
vipsf psf_link g_ncs 0
rpsf_link psf_drain psf_link {psf_state > 0.5 ? 1 : 1g}

* GATE SERVOS
* Each common-source gate is set so that its device carries 1 mA plus its share of the load
* current, which is swept as the voltage of node load. A follower that is switched in is held at
* 1 mA, and one that is switched out keeps a gate 0.8 V from out, as in kr_amp. The servo gain
* only sets how close each current lands, because the figures use the currents that flow.
vload load 0 0
bpcs g_pcs_src 0 v = {vdd} - 0.9 - 2000*(max(v(load), 0) + 1m - i(vipcs))
bncs g_ncs_src 0 v = 0.9 + 2000*(max(-v(load), 0) + 1m - i(vincs))
bnsf g_nsf_src 0 v = {vset} + 0.8 + {nsf_state}*2000*(1m - i(vinsf))
bpsf g_psf_src 0 v = {vset} - 0.8 - {psf_state}*2000*(1m - i(vipsf))
.nodeset v(g_pcs)={vdd-0.8} v(g_ncs)=0.75 v(g_nsf)={vset+0.8} v(g_psf)={vset-0.8}
rpcs g_pcs_src g_pcs 100
rncs g_ncs_src g_ncs 100
rnsf_gate g_nsf_src g_nsf 100
rpsf_gate g_psf_src g_psf 100

* DEVICES UNDER TEST
xsense vdd 0 en enb ib_sense out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
visense isense isense_comp 0
xcomp vdd 0 en enb ib_comp isense_comp pwm kr_comp

.options reltol=1e-5 abstol=1e-12

.control
set ratio_n = 100
set worst = 0
set failures = 0
foreach point 0.5 1.5 2.3
  if $point eq 0.5
    alterparam nsf_state = 1
    alterparam psf_state = 0
    set tag = "v05"
  end
  if $point eq 1.5
    alterparam nsf_state = 0
    alterparam psf_state = 1
    set tag = "v15"
  end
  if $point eq 2.3
    alterparam nsf_state = 0
    alterparam psf_state = 1
    set tag = "v23"
  end
  alterparam vset = $point
  reset

  * SOURCING AND SINKING SWEEPS
  * Both start from zero load, index 0. The sink sweep stops at 15 mA, where isense is about
  * 60 uA of zero, because Ioff is 225 uA and isense reaches zero near 21 mA of sink current.
  foreach direction 1 -1
    if $direction eq 1
      dc vload 0 60m 2m
    else
      dc vload 0 -15m -1m
    end
    let dev = i(vipcs) + i(vinsf) - i(vincs) - i(vipsf)
    let sense = i(visense)
    if length(dev) < 16
      echo "error: the $tag sweep stopped early"
      let count = $failures + 1
      set failures = "$&count"
    end
    if $direction eq 1
      let zero_ua = sense[0] * 1e6
      echo "isense_zero_ua_$tag = $&zero_ua"
      set names = ( src20 src60 )
      set steps = ( 10 30 )
    else
      set names = ( snk10 snk15 )
      set steps = ( 10 15 )
    end
    foreach index 1 2
      set name = "$names[$index]_$tag"
      set step = $steps[$index]
      let delta_dev = dev[$step] - dev[0]
      let delta_sense = sense[$step] - sense[0]
      if abs(delta_dev) < 5m | abs(delta_sense) < 10u | sense[$step] < 2u
        echo "error: no current step at $name"
        let count = $failures + 1
        set failures = "$&count"
      else
        let ratio = delta_dev / delta_sense
        let deviation = 100 * abs(ratio / $ratio_n - 1)
        if deviation > $worst
          set worst = "$&deviation"
        end
        let dev_ma = dev[$step] * 1e3
        let sense_ua = sense[$step] * 1e6
        echo "ratio_$name = $&ratio"
        echo "device_ma_$name = $&dev_ma"
        echo "isense_ua_$name = $&sense_ua"
      end
    end
  end
end
if $failures > 0
  echo "error: $failures points could not be measured"
  quit 1
end
echo "ratio_error_pct = $worst"
.endc
.end
