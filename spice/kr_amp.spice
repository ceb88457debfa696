.subckt kr_amp vdd vss en enb ib ibp vref vin fb tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on

* BIAS
xmnb ib ib vss vss sg13_hv_nmos w=10u l=1u                    ; 20 uA reference, unit of every NMOS source
xmnb_off ib enb vss vss sg13_hv_nmos w=2u l=0.45u
xmpb ibp ibp vdd vdd sg13_hv_pmos w=20u l=1u ng=2             ; 20 uA reference, unit of every PMOS source
xmpb_off ibp en vdd vdd sg13_hv_pmos w=2u l=0.45u

xmphi_src bhn ibp vdd vdd sg13_hv_pmos w=100u l=1u ng=10      ; 100 uA into the fast NMOS bias line
xmnhi bhn bhn vss vss sg13_hv_nmos w=10u l=0.45u              ; unit of the 1 mA follower sinks
xmnhi_src bhp ib vss vss sg13_hv_nmos w=50u l=1u ng=5         ; 100 uA from the fast PMOS bias line
xmphi bhp bhp vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4         ; unit of the 1 mA follower sources
* Left to their diodes, the two lines drift for microseconds after en falls and their loads draw
* a decaying supply current, so each is held at its off rail.
xmphi_off bhp en vdd vdd sg13_hv_pmos w=2u l=0.45u
xmnhi_off bhn enb vss vss sg13_hv_nmos w=2u l=0.45u

* CASCODE BIAS
xmpvcn_src vcn ibp vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xmnvcn vcn vcn vss vss sg13_hv_nmos w=0.8u l=0.45u            ; about 1.0 V, fold nodes near 0.3 V
xmnvcp_src vcp ib vss vss sg13_hv_nmos w=10u l=1u
xmpvcp vcp vcp vdd vdd sg13_hv_pmos w=2.5u l=0.45u            ; about vdd - 1.05 V

* OTA
* vin drives the diode side of the load mirror, so drive follows vin.
xmptail tail ibp vdd vdd sg13_hv_pmos w=120u l=1u ng=12       ; 120 uA
xmpin1 f1 vin tail tail sg13_hv_pmos w=120u l=0.5u ng=12      ; wide for gm, the hv PMOS needs it
xmpin2 f2 fb tail tail sg13_hv_pmos w=120u l=0.5u ng=12
xmnf1 f1 ib vss vss sg13_hv_nmos w=50u l=1u ng=5              ; 100 uA, low saturation voltage
xmnf2 f2 ib vss vss sg13_hv_nmos w=50u l=1u ng=5
xmnc1 o1 vcn f1 vss sg13_hv_nmos w=40u l=1u ng=4
xmnc2 drive vcn f2 vss sg13_hv_nmos w=40u l=1u ng=4
xmpt1 t1 o1 vdd vdd sg13_hv_pmos w=40u l=1u ng=4              ; 40 uA, low-voltage cascode mirror
xmpt2 t2 o1 vdd vdd sg13_hv_pmos w=40u l=1u ng=4
xmpc1 o1 vcp t1 vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmpc2 drive vcp t2 vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmndrive_off drive enb vss vss sg13_hv_nmos w=2u l=0.45u

* COMPENSATION
xrcomp drive dz vss rppd w=2u l=6u                            ; 0.8 kOhm, zero near 60 MHz
xccomp dz vss cap_cmim w=35u l=35u                            ; 1.8 pF, crossover near 15 MHz

* GAIN RESISTORS
xrf1 out rfm vss rppd w=2u l=77u                              ; 10 kOhm units
xrf2 rfm tap vss rppd w=2u l=77u
xrg tap vss vss rppd w=2u l=77u
xrdummy1 vss vss vss rppd w=2u l=77u
xrdummy2 vss vss vss rppd w=2u l=77u

* FOLLOWER GATES
* Both gates track drive at every output voltage, so a follower that is switched back in
* conducts at once. Only its drain path and its reference are switched.
xmpsh vss drive g_nsf g_nsf sg13_hv_pmos w=200u l=0.45u ng=20   ; 100 uA, |Vgs| near Vgs of MNSF at 1 mA
xmpsh_src g_nsf bhp vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4   ; 100 uA
xmnsh vdd drive g_psf vss sg13_hv_nmos w=10u l=0.45u ng=1     ; 100 uA, Vgs near |Vgs| of MPSF at 1 mA
xmnsh_snk g_psf bhn vss vss sg13_hv_nmos w=10u l=0.45u        ; 100 uA
xmnsf_off_off g_nsf enb vss vss sg13_hv_nmos w=4u l=0.45u
xmpsf_on_off g_psf en vdd vdd sg13_hv_pmos w=4u l=0.45u

* FOLLOWERS
* Each follower is a flipped voltage follower: its drain feeds the class-AB node pair, so the
* common-source devices carry the load and the follower keeps its 1 mA.
xmnsf dn g_nsf out vss sg13_hv_nmos w=300u l=0.45u ng=30      ; 1 mA at Vgs about 0.75 V
xmpsf dp g_psf out out sg13_hv_pmos w=400u l=0.45u ng=40      ; 1 mA at |Vgs| about 0.85 V, own well at out
* Each drain switch is a transmission gate, because the common-source gates swing to within
* 0.6 V of the opposite rail at full load and a single device would cut off there.
xmnsf_sw g_pcs nsf_off dn vdd sg13_hv_pmos w=100u l=0.45u ng=10 ; SW1, idle near 2.3 V
xmnsf_swn g_pcs nsf_on dn vss sg13_hv_nmos w=40u l=0.45u ng=4   ; SW1, sourcing with g_pcs low
xmpsf_sw g_ncs psf_on dp vss sg13_hv_nmos w=50u l=0.45u ng=5  ; SW2, idle near 0.7 V
xmpsf_swp g_ncs psf_off dp vdd sg13_hv_pmos w=100u l=0.45u ng=10 ; SW2, sinking with g_ncs high
* A switched-out follower's drain would float, so a weak device holds it near its rail.
xmnsf_hold dn nsf_on vdd vdd sg13_hv_pmos w=0.5u l=10u        ; under 10 uA
xmpsf_hold dp psf_off vss vss sg13_hv_nmos w=0.5u l=10u       ; under 10 uA

* FOLLOWER REFERENCES
xmpref g_pcs_ref bhp vdd vdd sg13_hv_pmos w=400u l=0.45u ng=40 ; 1 mA for MNSF
xmpref_sw g_pcs nsf_off g_pcs_ref vdd sg13_hv_pmos w=40u l=0.45u ng=4
xmnref g_ncs_ref bhn vss vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 1 mA for MPSF
xmnref_sw g_ncs psf_on g_ncs_ref vss sg13_hv_nmos w=20u l=0.45u ng=2

* CLASS-AB PAIR
* The floating pair is the minimum selector: the common-source device that is not driven
* keeps about half of its 2 mA idle current.
xmpab_src g_pcs ibp vdd vdd sg13_hv_pmos w=100u l=1u ng=10    ; 100 uA through the pair
xmnab_snk g_ncs ib vss vss sg13_hv_nmos w=50u l=1u ng=5
xmnab g_pcs vbn g_ncs vss sg13_hv_nmos w=10u l=0.45u
xmpab g_ncs vbp g_pcs vdd sg13_hv_pmos w=20u l=0.45u ng=2

xmpvbn_src vbn ibp vdd vdd sg13_hv_pmos w=50u l=1u ng=5       ; 50 uA
xmnvbn1 vbn vbn vbn1 vss sg13_hv_nmos w=10u l=0.45u           ; replica of xmnab
xmnvbn2 vbn1 vbn1 vss vss sg13_hv_nmos w=20u l=0.45u ng=2     ; MNCS / 40, 2 mA idle
xmpvbp1 vbp1 vbp1 vdd vdd sg13_hv_pmos w=80u l=0.45u ng=8     ; MPCS / 37.5, 1.9 mA idle
xmpvbp2 vbp vbp vbp1 vdd sg13_hv_pmos w=20u l=0.45u ng=2      ; replica of xmpab
xmnvbp_snk vbp ib vss vss sg13_hv_nmos w=25u l=1u ng=3        ; 50 uA

* The class-AB bias nodes would float when disabled and let the pair conduct between the two
* gate pull-ups, so each is held at the rail that turns its device off.
xmvbn_off vbn enb vss vss sg13_hv_nmos w=1u l=0.45u
xmvbp_off vbp en vdd vdd sg13_hv_pmos w=1u l=0.45u

* LOCAL LOOP COMPENSATION
* The output node has no resistive load on the zout bench, so each loop is two integrators;
* the series resistors add the zero that keeps them stable.
xrzp g_pcs zp vss rppd w=10u l=3u                             ; 80 Ohm
xczp zp vdd cap_cmim w=40u l=40u                              ; 2.4 pF
xrzn g_ncs zn vss rppd w=10u l=3u
xczn zn vss cap_cmim w=40u l=40u

xmpcs_off g_pcs en vdd vdd sg13_hv_pmos w=10u l=0.45u
xmncs_off g_ncs enb vss vss sg13_hv_nmos w=10u l=0.45u

* OUTPUT DEVICES
xmpcs out g_pcs vdd vdd sg13_hv_pmos w=3000u l=0.45u ng=300   ; 60 mA at 1.5 V with g_pcs no lower than out, ss_hot
xmncs out g_ncs vss vss sg13_hv_nmos w=800u l=0.45u ng=80     ; 40 mA at 0.3 V in triode, ss_hot

* HAND-OVER DIVIDERS
* MNSF turns off above 1.30 V and on again below 1.25 V.
xrd1a out d1 vss rppd w=1u l=348u
xrd1c d1 d1s vss rppd w=1u l=154.5u
xrd1s d1s vss vss rppd w=1u l=9.1u
xmnd1s d1s nsf_on vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* MPSF turns off below 1.10 V and on again above 1.15 V.
xrd2a out d2 vss rppd w=1u l=270.5u
xrd2c d2 d2s vss rppd w=1u l=144.2u
xrd2s d2s vss vss rppd w=1u l=10.3u
xmnd2s d2s psf_off vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* HAND-OVER COMPARATORS
xmpc1_tail c1t ibp vdd vdd sg13_hv_pmos w=10u l=1u ng=1          ; 10 uA
xmpc1a c1o d1 c1t c1t sg13_hv_pmos w=20u l=1u ng=2
xmpc1b c1m vref c1t c1t sg13_hv_pmos w=20u l=1u ng=2
xmnc1a c1o c1m vss vss sg13_hv_nmos w=4u l=1u ng=1
xmnc1b c1m c1m vss vss sg13_hv_nmos w=4u l=1u ng=1

xmpc2_tail c2t ibp vdd vdd sg13_hv_pmos w=10u l=1u ng=1          ; 10 uA
xmpc2a c2o d2 c2t c2t sg13_hv_pmos w=20u l=1u ng=2
xmpc2b c2m vref c2t c2t sg13_hv_pmos w=20u l=1u ng=2
xmnc2a c2o c2m vss vss sg13_hv_nmos w=4u l=1u ng=1
xmnc2b c2m c2m vss vss sg13_hv_nmos w=4u l=1u ng=1

* MODE LOGIC
* c1o is low above 1.30 V, c2o is low above 1.10 V. SW1 opens only while SW2 is closed and SW2
* only while SW1 is closed, because a swing through both thresholds within a few nanoseconds
* would otherwise open SW1 first and leave the output without a follower.
xmpi1 c1h ibp vdd vdd sg13_hv_pmos w=2u l=1u ng=1              ; 2 uA load, c1o swings only to about 1.1 V
xmni1 c1h c1o vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmni1_off c1h enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpn1a n1 enb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmpn1b nsf_on c1h n1 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmpn1c nsf_on psf_on n1 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmnn1a nsf_on enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnn1b nsf_on c1h n1s vss sg13_hv_nmos w=2u l=0.45u ng=1      ; stacked pair as strong as one 1 um device
xmnn1c n1s psf_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmpi2 nsf_off nsf_on vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmni2 nsf_off nsf_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1

xmpi4 c2h ibp vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xmni4 c2h c2o vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmni4_off c2h enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpi5 c2l c2h vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmni5 c2l c2h vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpn2a n2 enb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmpn2b psf_on c2l n2 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmpn2c psf_on nsf_on n2 vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmnn2a psf_on enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnn2b psf_on c2l n2s vss sg13_hv_nmos w=2u l=0.45u ng=1
xmnn2c n2s nsf_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmpi6 psf_off psf_on vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmni6 psf_off psf_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1

.ends kr_amp
