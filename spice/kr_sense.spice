.subckt kr_sense vdd vss en enb ib out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense

* BIAS
xmnbias ib ib vss vss sg13_hv_nmos w=10u l=1u ng=1                ; 20 uA reference, unit of every NMOS source
xmnoff offset ib vss vss sg13_hv_nmos w=112.5u l=1u ng=12         ; Ioff = 225 uA
xmnoff_casc sum_in casc_n offset vss sg13_hv_nmos w=112.5u l=1u ng=12 ; matches xmnoff
xmnpbias pbias ib vss vss sg13_hv_nmos w=10u l=1u ng=1             ; 1 unit
xmppbias pbias pbias vdd vdd sg13_hv_pmos w=20u l=1u ng=2         ; 20 uA, unit of every PMOS source

* CASCODE BIAS
* Each mirror is cascoded so that its two drains sit within about 50 mV of each other, because
* the hv devices gain 10 to 20% of current for each volt of drain voltage at these densities.
xmpcasc_src casc_n pbias vdd vdd sg13_hv_pmos w=20u l=1u ng=2       ; 1 unit
xmncasc casc_n casc_n vss vss sg13_hv_nmos w=2u l=2u ng=1          ; about 0.3 V above the cascode gate-source voltage
xmncasc_snk casc_p ib vss vss sg13_hv_nmos w=10u l=1u ng=1          ; 1 unit
xmpcasc casc_p casc_p vdd vdd sg13_hv_pmos w=4u l=2u ng=1           ; about 0.3 V below the cascode gate-source voltage

* LEVEL SHIFTS FROM OUT
* Each diode copies the gate-source voltage of its common-gate device at the same current and
* source voltage, so the common-gate source sits at out.
xmpshift shift_p shift_p out out sg13_hv_pmos w=20u l=0.45u ng=2   ; matches xmpcg
xmnshift_snk shift_p ib vss vss sg13_hv_nmos w=20u l=1u ng=2        ; 40 uA, as xmpcg
xmnshift shift_n shift_n out vss sg13_hv_nmos w=20u l=0.45u ng=2   ; matches xmncg
xmpshift_src shift_n pbias vdd vdd sg13_hv_pmos w=40u l=1u ng=4      ; 40 uA, as xmncg

* SOURCE REPLICAS
* MPCS has 300 fingers of 10 um, so its replica is 3 of the same fingers. The MNSF replica is one
* 10 um finger, 1/30 of MNSF, and its 10:3 mirror gives the remaining 3/10. A single 3 um finger
* would carry 1.5 to 1.9 times its share, from the narrow-width shift of threshold.
xmpcsr src g_pcs vdd vdd sg13_hv_pmos w=30u l=0.45u ng=3          ; MPCS / 100
xmnsfr nsf_drain g_nsf out vss sg13_hv_nmos w=10u l=0.45u ng=1     ; MNSF / 30
xmnsf_switch nsf_drain nsf_off nsf_mirror vdd sg13_hv_pmos w=10u l=0.45u ng=1 ; under 20 mV at 33 uA
xmnsf_hold nsf_drain nsf_on vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 ; under 1 uA, replica switched out
xmpnsf nsf_mirror nsf_mirror vdd vdd sg13_hv_pmos w=100u l=1u ng=10 ; 10 units
xmpnsf_out src nsf_mirror vdd vdd sg13_hv_pmos w=30u l=1u ng=3     ; 3 units

* SOURCE DRAIN HOLD
* Flipped follower: xmpcg keeps src at out, and xmnsrc takes the replica current. Below about
* 1 V of out shift_p bottoms out, src settles 0.25 to 0.4 V above out and xmnsrc acts as a diode,
* which costs little because MPCS is saturated there.
xmpcg src shift_p src_gate src sg13_hv_pmos w=20u l=0.45u ng=2     ; 40 uA, sets the slew of src_gate
xmnsrc_bias src_gate ib vss vss sg13_hv_nmos w=20u l=1u ng=2        ; 40 uA
xmpsrc_extra src pbias vdd vdd sg13_hv_pmos w=60u l=1u ng=6        ; 60 uA, keeps xmnsrc on at zero replica current
xmnsrc_casc src casc_n src_low vss sg13_hv_nmos w=90u l=0.45u ng=9   ; short, only its gate-source voltage matters
xmnsrc src_low src_gate vss vss sg13_hv_nmos w=180u l=0.9u ng=18   ; up to 0.95 mA, 0.9 um for matching
xmnsrc_out_casc sum_in casc_n src_copy vss sg13_hv_nmos w=90u l=0.45u ng=9 ; matches xmnsrc_casc
xmnsrc_out src_copy src_gate vss vss sg13_hv_nmos w=180u l=0.9u ng=18 ; Isource / N + 20 uA

* SINK REPLICAS
* MNCS has 80 fingers, so its replica is one 8 um finger. The MPSF replica is one 10 um finger,
* 1/40 of MPSF, and a 5:2 mirror follows.
xmncsr snk g_ncs vss vss sg13_hv_nmos w=8u l=0.45u ng=1            ; MNCS / 100
xmpsfr psf_drain g_psf out out sg13_hv_pmos w=10u l=0.45u ng=1     ; MPSF / 40
xmpsf_switch psf_drain psf_on psf_mirror vss sg13_hv_nmos w=10u l=0.45u ng=1 ; under 10 mV at 25 uA
xmpsf_hold psf_drain psf_off vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ; under 1 uA, replica switched out
xmnpsf psf_mirror psf_mirror vss vss sg13_hv_nmos w=50u l=1u ng=5  ; 5 units
xmnpsf_out snk psf_mirror vss vss sg13_hv_nmos w=20u l=1u ng=2     ; 2 units

* SINK DRAIN HOLD
* Flipped follower as for the source side. Above about 1.6 V of out at vdd = 3.0 V shift_n
* reaches vdd, snk settles near 1.9 V and xmpsnk acts as a diode, where MNCS is saturated.
xmncg snk shift_n snk_gate vss sg13_hv_nmos w=20u l=0.45u ng=2     ; 40 uA, sets the slew of snk_gate
xmpsnk_bias snk_gate pbias vdd vdd sg13_hv_pmos w=40u l=1u ng=4      ; 40 uA
xmnsnk_extra snk ib vss vss sg13_hv_nmos w=30u l=1u ng=3           ; 60 uA, keeps xmpsnk on at zero replica current
xmpsnk_casc snk casc_p snk_high vdd sg13_hv_pmos w=90u l=0.45u ng=9  ; short, only its gate-source voltage matters
xmpsnk snk_high snk_gate vdd vdd sg13_hv_pmos w=180u l=0.9u ng=18  ; up to 0.65 mA, 0.9 um for matching
xmpsnk_out_casc sum_in casc_p snk_copy vdd sg13_hv_pmos w=90u l=0.45u ng=9 ; matches xmpsnk_casc
xmpsnk_out snk_copy snk_gate vdd vdd sg13_hv_pmos w=180u l=0.9u ng=18 ; Isink / N + 20 uA

* OUTPUT MIRROR
* The 20 uA excess currents of the two holds cancel at sum_in.
xmpsum sum_high sum_in vdd vdd sg13_hv_pmos w=180u l=0.9u ng=18   ; Ioff plus source minus sink, up to 1.2 mA
xmpsum_casc sum_in casc_p sum_high vdd sg13_hv_pmos w=90u l=0.45u ng=9 ; as xmpsnk_casc
xmpout out_high sum_in vdd vdd sg13_hv_pmos w=180u l=0.9u ng=18   ; matches xmpsum
xmpout_casc isense casc_p out_high vdd sg13_hv_pmos w=90u l=0.45u ng=9 ; matches xmpsum_casc
cwire_isense isense vss 50f                                        ; estimate, 300 um route to kr_comp

* FOLLOWER STATES
* Minimum inverters, logic only
xmpnsf_inv nsf_off nsf_on vdd vdd sg13_hv_pmos w=2u l=0.45u
xmnnsf_inv nsf_off nsf_on vss vss sg13_hv_nmos w=1u l=0.45u
xmppsf_inv psf_off psf_on vdd vdd sg13_hv_pmos w=2u l=0.45u
xmnpsf_inv psf_off psf_on vss vss sg13_hv_nmos w=1u l=0.45u

* POWER-DOWN
* Minimum switches, every node to its off rail
xmnib_off ib enb vss vss sg13_hv_nmos w=2u l=0.45u
xmppbias_off pbias en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmnshift_p_off shift_p enb vss vss sg13_hv_nmos w=2u l=0.45u
xmnshift_n_off shift_n enb vss vss sg13_hv_nmos w=2u l=0.45u
xmnsrc_off src enb vss vss sg13_hv_nmos w=2u l=0.45u
xmnsrc_gate_off src_gate enb vss vss sg13_hv_nmos w=2u l=0.45u
xmnsnk_off snk enb vss vss sg13_hv_nmos w=2u l=0.45u
xmpsnk_gate_off snk_gate en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmpnsf_mirror_off nsf_mirror en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmnpsf_mirror_off psf_mirror enb vss vss sg13_hv_nmos w=2u l=0.45u
xmpsum_off sum_in en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmnsrc_low_off src_low enb vss vss sg13_hv_nmos w=2u l=0.45u
xmnsrc_copy_off src_copy enb vss vss sg13_hv_nmos w=2u l=0.45u
xmnoffset_off offset enb vss vss sg13_hv_nmos w=2u l=0.45u
xmpsnk_high_off snk_high en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmpsnk_copy_off snk_copy en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmpsum_high_off sum_high en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmpout_high_off out_high en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmncasc_off casc_n enb vss vss sg13_hv_nmos w=2u l=0.45u
xmpcasc_off casc_p en vdd vdd sg13_hv_pmos w=2u l=0.45u

.ends kr_sense
