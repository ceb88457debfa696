.subckt kr_amp vdd gnd en enb ib ibp vref vin fb tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on
xcore vdd gnd en enb ib ibp vin fb tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on dn dn dp dp kr_amp_open

* HAND-OVER DIVIDERS
* MNSF turns off above 1.30 V and on again below 1.25 V.
xrd1a out d1 gnd rppd w=1u l=348u
xrd1c d1 d1s gnd rppd w=1u l=154.5u
xrd1s d1s gnd gnd rppd w=1u l=9.1u
xmnd1s d1s nsf_on gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1

* MPSF turns off below 1.10 V and on again above 1.15 V.
xrd2a out d2 gnd rppd w=1u l=270.5u
xrd2c d2 d2s gnd rppd w=1u l=144.2u
xrd2s d2s gnd gnd rppd w=1u l=10.3u
xmnd2s d2s psf_off gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1

* HAND-OVER COMPARATORS
xmpc1_tail c1t ibp vdd vdd sg13_hv_pmos w=10u l=1u ng=1       ; 10 uA
xmpc1a c1o d1 c1t c1t sg13_hv_pmos w=20u l=1u ng=2
xmpc1b c1m vref c1t c1t sg13_hv_pmos w=20u l=1u ng=2
xmnc1a c1o c1m gnd gnd sg13_hv_nmos w=4u l=1u ng=1
xmnc1b c1m c1m gnd gnd sg13_hv_nmos w=4u l=1u ng=1

xmpc2_tail c2t ibp vdd vdd sg13_hv_pmos w=10u l=1u ng=1       ; 10 uA
xmpc2a c2o d2 c2t c2t sg13_hv_pmos w=20u l=1u ng=2
xmpc2b c2m vref c2t c2t sg13_hv_pmos w=20u l=1u ng=2
xmnc2a c2o c2m gnd gnd sg13_hv_nmos w=4u l=1u ng=1
xmnc2b c2m c2m gnd gnd sg13_hv_nmos w=4u l=1u ng=1

* MODE LOGIC
* c1o is low above 1.30 V, c2o is low above 1.10 V. The enb device of each NOR sits next to
* the output, so the stack node is pulled to vdd through the c1h device in power-down.
xmpi1 c1h ibp vdd vdd sg13_hv_pmos w=10u l=1u ng=1            ; 10 uA load, c1o swings only to about 1.1 V
xmni1 c1h c1o gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
xmni1_off c1h enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpn1a n1 c1h vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmpn1b nsf_on enb n1 vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmnn1a nsf_on enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmnn1b nsf_on c1h gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

xmpi4 c2h ibp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xmni4 c2h c2o gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
xmni4_off c2h enb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpi5 c2l c2h vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmni5 c2l c2h gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xmpn2a n2 c2l vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmpn2b psf_on enb n2 vdd sg13_hv_pmos w=8u l=0.45u ng=1
xmnn2a psf_on enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmnn2b psf_on c2l gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xmpi6 psf_off psf_on vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
xmni6 psf_off psf_on gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1

* POWER-DOWN
xmoff_c1t c1t enb gnd gnd sg13_hv_nmos w=1u l=0.45u          ; tails low, so the input pairs stay off
xmoff_c2t c2t enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_c1m c1m enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_c2m c2m enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_c1o c1o enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_n2 n2 en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_c2o c2o enb gnd gnd sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
cwire_mode1 nsf_on gnd 50f                                     ; estimate, to kr_sense
cwire_mode2 psf_on gnd 50f                                     ; estimate, to kr_sense
.ends kr_amp

* The local-loop testbench breaks each follower's drain path and drives the hand-over
* state directly, so the devices sit in kr_amp_open and kr_amp closes both loops.
.subckt kr_amp_open vdd gnd en enb ib ibp vin fb tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on
+ nsf_drain dn psf_drain dp

* BIAS
xmnb ib ib gnd gnd sg13_hv_nmos w=40u l=1u ng=4              ; 20 uA at low density, NMOS sources saturate near 0.15 V
xmnb_off ib enb gnd gnd sg13_hv_nmos w=2u l=0.45u
xmpb ibp ibp vdd vdd sg13_hv_pmos w=20u l=1u ng=2             ; 20 uA reference, unit of every PMOS source
xmpb_off ibp en vdd vdd sg13_hv_pmos w=2u l=0.45u

xmphi_src bhn ibp vdd vdd sg13_hv_pmos w=100u l=1u ng=10      ; 100 uA into the fast NMOS bias line
xmnhi bhn bhn gnd gnd sg13_hv_nmos w=10u l=0.45u              ; unit of the follower sinks
xmnhi_src bhp ib gnd gnd sg13_hv_nmos w=200u l=1u ng=20       ; 100 uA from the fast PMOS bias line
xmphi bhp bhp vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4         ; unit of the follower sources

* CASCODE BIAS
xmpvcn_src vcn ibp vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xmnvcn vcn vcn gnd gnd sg13_hv_nmos w=1.2u l=0.45u            ; fold nodes near 0.15 V
xmnvcp_src vcp ib gnd gnd sg13_hv_nmos w=40u l=1u ng=4
xmpvcp vcp vcp vdd vdd sg13_hv_pmos w=2.5u l=0.45u            ; about vdd - 1.05 V

* OTA
* vin drives the diode side of the load mirror, so drive follows vin. drive is a replica of
* out, and both follower gates hang from it.
xmptail tail ibp vdd vdd sg13_hv_pmos w=120u l=1u ng=12       ; 120 uA
xmpin1 f1 vin tail tail sg13_hv_pmos w=120u l=0.5u ng=12      ; wide for gm, the hv PMOS needs it
xmpin2 f2 fb tail tail sg13_hv_pmos w=120u l=0.5u ng=12
xmnf1 f1 ib gnd gnd sg13_hv_nmos w=480u l=1u ng=48            ; 240 uA
xmnf2 f2 ib gnd gnd sg13_hv_nmos w=480u l=1u ng=48
xmnc1 o1 vcn f1 gnd sg13_hv_nmos w=150u l=1u ng=15
xmnc2 drive vcn f2 gnd sg13_hv_nmos w=50u l=1u ng=5           ; a fifth of the fold current
xmpt1 t1 o1 vdd vdd sg13_hv_pmos w=160u l=1u ng=16            ; about 160 uA, low-voltage cascode mirror
xmpt2 t2 o1 vdd vdd sg13_hv_pmos w=160u l=1u ng=16
xmpc1 o1 vcp t1 vdd sg13_hv_pmos w=90u l=0.45u ng=9
xmpc2 drive vcp t2 vdd sg13_hv_pmos w=30u l=0.45u ng=3        ; a fifth of the mirror current

* COMPENSATION
xrcomp drive dz gnd rppd w=2u l=6u                            ; 0.8 kOhm
xccomp dz gnd cap_cmim w=20u l=20u                            ; 0.6 pF, the follower gates behind the replicas add about 5 pF

* GAIN RESISTORS
xrf1 out rfm gnd rppd w=2u l=77u                              ; 10 kOhm units
xrf2 rfm tap gnd rppd w=2u l=77u
xrg tap gnd gnd rppd w=2u l=77u
xrdummy1 gnd gnd gnd rppd w=2u l=77u
xrdummy2 gnd gnd gnd rppd w=2u l=77u

* FOLLOWER GATES
* Each gate sits one follower Vgs from drive, taken from a 3-finger NMOS or 4-finger PMOS
* replica at the follower's own finger current, so the spacing tracks MNSF and MPSF. The
* replica currents are split off the OTA's output cascodes and return through drive, so
* they leave no DC current there whatever their share.
xmlcp g_nsf vcp t2 vdd sg13_hv_pmos w=120u l=0.45u ng=12      ; four fifths, about 125 uA
xmnr g_nsf g_nsf drive gnd sg13_hv_nmos w=30u l=0.45u ng=3    ; MNSF / 10
xmpr g_psf g_psf drive drive sg13_hv_pmos w=40u l=0.45u ng=4  ; MPSF / 10, own well at drive
xmlcn g_psf vcn f2 gnd sg13_hv_nmos w=200u l=1u ng=20         ; four fifths, about 125 uA

* Each clamp carries its shift current into or out of drive once a gate nears its rail,
* which only happens with that follower switched out, so the split cascodes stay saturated.
xmpclamp_ref vclp vclp vdd vdd sg13_hv_pmos w=1u l=0.45u      ; dense diode, about vdd - 1.25 V
xmnclamp_src vclp ib gnd gnd sg13_hv_nmos w=20u l=1u ng=2     ; 10 uA
xmclamp_n drive vclp g_nsf g_nsf sg13_hv_pmos w=40u l=0.45u ng=4 ; holds g_nsf below vdd - 0.45 V
xmnclamp_ref vcln vcln gnd gnd sg13_hv_nmos w=1u l=1u         ; dense diode
xmpclamp_src vcln ibp vdd vdd sg13_hv_pmos w=10u l=1u         ; 10 uA
xmclamp_p drive vcln g_psf gnd sg13_hv_nmos w=100u l=0.45u ng=10 ; holds g_psf above about 0.25 V

* Each follower gate is held at high frequency, so its Cgs cannot carry out back onto the
* gate through the 300 Ohm of the replica and cut the local loop gain.
xcgate_n g_nsf gnd cap_cmim w=37u l=37u                       ; 2 pF
xcgate_p g_psf gnd cap_cmim w=37u l=37u                       ; 2 pF

* FOLLOWERS
xmnsf nsf_drain g_nsf out gnd sg13_hv_nmos w=300u l=0.45u ng=30 ; 1 mA at Vgs about 0.75 V
xmpsf psf_drain g_psf out out sg13_hv_pmos w=400u l=0.45u ng=40 ; 1 mA at |Vgs| about 0.85 V, own well at out

* MNSF HAND-OVER
* The 1 mA reference stays on MNSF's drain, and only the drain switch SW1 opens, so the
* reference never floats. While SW1 is open a small follower amplifier holds the drain at
* g_pcs. MNSF then hands g_pcs back and forth with neither a charge dump nor a step in its
* reference, because the net drain current is only the small follower error.
xmpref dn bhp vdd vdd sg13_hv_pmos w=400u l=0.45u ng=40       ; 1 mA
xmnsf_swp g_pcs sw1_p dn vdd sg13_hv_pmos w=40u l=0.45u ng=4  ; SW1, about 200 Ohm, carries only the net drain current
xmnsf_swn g_pcs sw1_n dn gnd sg13_hv_nmos w=16u l=0.45u ng=2
xmkeep_n_tail keep_n_src bhn gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4 ; 400 uA of follower error
xmkeep_n_on keep_n_tail sw1_p keep_n_src gnd sg13_hv_nmos w=40u l=0.45u ng=4 ; only while SW1 is open
xmkeep_n_in keep_n_mirror g_pcs keep_n_tail gnd sg13_hv_nmos w=40u l=0.45u ng=4
xmkeep_n_fb dn dn keep_n_tail gnd sg13_hv_nmos w=40u l=0.45u ng=4
xmkeep_n_diode keep_n_mirror keep_n_mirror vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmkeep_n_out dn keep_n_mirror vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2

* MPSF HAND-OVER
xmnref dp bhn gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10       ; 1 mA
xmpsf_swn g_ncs sw2_n dp gnd sg13_hv_nmos w=16u l=0.45u ng=2  ; SW2
xmpsf_swp g_ncs sw2_p dp vdd sg13_hv_pmos w=40u l=0.45u ng=4
xmkeep_p_tail keep_p_src bhp vdd vdd sg13_hv_pmos w=160u l=0.45u ng=16 ; 400 uA
xmkeep_p_on keep_p_tail sw2_n keep_p_src vdd sg13_hv_pmos w=80u l=0.45u ng=8 ; only while SW2 is open
xmkeep_p_in keep_p_mirror g_ncs keep_p_tail vdd sg13_hv_pmos w=80u l=0.45u ng=8
xmkeep_p_fb dp dp keep_p_tail vdd sg13_hv_pmos w=80u l=0.45u ng=8
xmkeep_p_diode keep_p_mirror keep_p_mirror gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2
xmkeep_p_out dp keep_p_mirror gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2

* SWITCH DRIVERS
* Each switch gate is moved by about 2.5 uA, so SW1 and SW2 take some 200 ns to open or
* close. The follower that joins then takes over its gate node gradually and the outer loop
* follows, instead of the local loop snapping out to the new follower's own offset. A
* half-open switch does no harm, because the keepers hold each drain at its gate node.
xmsw1_p_up sw1_p_up bhp vdd vdd sg13_hv_pmos w=1u l=0.45u     ; 2.5 uA limit
xmsw1_p_pu sw1_p nsf_on sw1_p_up vdd sg13_hv_pmos w=2u l=0.45u ; low while MNSF is in
xmsw1_p_pd sw1_p nsf_on sw1_p_dn gnd sg13_hv_nmos w=1u l=0.45u
xmsw1_p_dn sw1_p_dn bhn gnd gnd sg13_hv_nmos w=1u l=1.8u      ; 2.5 uA limit
xmpsw1_a sw1_a nsf_on vdd vdd sg13_hv_pmos w=4u l=0.45u
xmnsw1_a sw1_a nsf_on gnd gnd sg13_hv_nmos w=2u l=0.45u
xmsw1_n_up sw1_n_up bhp vdd vdd sg13_hv_pmos w=1u l=0.45u
xmsw1_n_pu sw1_n sw1_a sw1_n_up vdd sg13_hv_pmos w=2u l=0.45u ; high while MNSF is in
xmsw1_n_pd sw1_n sw1_a sw1_n_dn gnd sg13_hv_nmos w=1u l=0.45u
xmsw1_n_dn sw1_n_dn bhn gnd gnd sg13_hv_nmos w=1u l=1.8u

xmsw2_p_up sw2_p_up bhp vdd vdd sg13_hv_pmos w=1u l=0.45u
xmsw2_p_pu sw2_p psf_on sw2_p_up vdd sg13_hv_pmos w=2u l=0.45u ; low while MPSF is in
xmsw2_p_pd sw2_p psf_on sw2_p_dn gnd sg13_hv_nmos w=1u l=0.45u
xmsw2_p_dn sw2_p_dn bhn gnd gnd sg13_hv_nmos w=1u l=1.8u
xmpsw2_a sw2_a psf_on vdd vdd sg13_hv_pmos w=4u l=0.45u
xmnsw2_a sw2_a psf_on gnd gnd sg13_hv_nmos w=2u l=0.45u
xmsw2_n_up sw2_n_up bhp vdd vdd sg13_hv_pmos w=1u l=0.45u
xmsw2_n_pu sw2_n sw2_a sw2_n_up vdd sg13_hv_pmos w=2u l=0.45u ; high while MPSF is in
xmsw2_n_pd sw2_n sw2_a sw2_n_dn gnd sg13_hv_nmos w=1u l=0.45u
xmsw2_n_dn sw2_n_dn bhn gnd gnd sg13_hv_nmos w=1u l=1.8u

* CLASS-AB PAIR
* The floating pair is the minimum selector. It runs at 200 uA so that a follower current
* error of 100 uA in the overlap moves the idle current by less than a factor of two.
xmpab_src g_pcs ibp vdd vdd sg13_hv_pmos w=200u l=1u ng=20    ; 200 uA through the pair
xmnab_snk g_ncs ib gnd gnd sg13_hv_nmos w=400u l=1u ng=40
xmnab g_pcs vbn g_ncs gnd sg13_hv_nmos w=20u l=0.45u ng=2
xmpab g_ncs vbp g_pcs vdd sg13_hv_pmos w=40u l=0.45u ng=4

xmpvbn_src vbn ibp vdd vdd sg13_hv_pmos w=25u l=1u ng=3       ; 25 uA
xmnvbn1 vbn vbn vbn1 gnd sg13_hv_nmos w=10u l=0.45u           ; xmnab / 2
xmnvbn2 vbn1 vbn1 gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2     ; MNCS / 40, 1 mA idle
xmpvbp1 vbp1 vbp1 vdd vdd sg13_hv_pmos w=50u l=0.45u ng=5     ; MPCS / 40, 1 mA idle
xmpvbp2 vbp vbp vbp1 vdd sg13_hv_pmos w=20u l=0.45u ng=2      ; xmpab / 2
xmnvbp_snk vbp ib gnd gnd sg13_hv_nmos w=50u l=1u ng=5        ; 25 uA

* LOCAL LOOP COMPENSATION
* The coupling capacitor moves the far gate with the driven one above a few MHz, so a
* follower turns either output device on or off without waiting for the class-AB pair.
xcab g_pcs g_ncs cap_cmim w=70u l=70u                         ; 7.2 pF
xrzp g_pcs zp gnd rppd w=10u l=7.5u                           ; 200 Ohm
xczp zp vdd cap_cmim w=40u l=40u                              ; 2.4 pF
xrzn g_ncs zn gnd rppd w=10u l=7.5u
xczn zn gnd cap_cmim w=40u l=40u

* OUTPUT DEVICES
xmpcs out g_pcs vdd vdd sg13_hv_pmos w=2000u l=0.45u ng=200   ; 92 mA at 2.3 V from 3.0 V in triode, ss_hot
xmncs out g_ncs gnd gnd sg13_hv_nmos w=800u l=0.45u ng=80     ; 40 mA at 0.3 V in triode, ss_hot

* POWER-DOWN
* Every node is driven to a rail, so no charge left from operation can bias a path. Each
* keeper is parked with its tail at the rail of its gates, the OTA tail is low, and drive
* and both follower gates are low, so no drain rises above its own well.
xmpcs_off g_pcs en vdd vdd sg13_hv_pmos w=10u l=0.45u
xmncs_off g_ncs enb gnd gnd sg13_hv_nmos w=10u l=0.45u
xmoff_bhn bhn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_bhp bhp en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_vcn vcn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_vcp vcp en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_vclp vclp en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_vcln vcln enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_tail tail enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_f1 f1 enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_f2 f2 enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_o1 o1 en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_t1 t1 en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_t2 t2 en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_drive drive enb gnd gnd sg13_hv_nmos w=2u l=0.45u
xmoff_gnsf g_nsf enb gnd gnd sg13_hv_nmos w=4u l=0.45u
xmoff_gpsf g_psf enb gnd gnd sg13_hv_nmos w=4u l=0.45u
xmoff_vbn vbn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_vbn1 vbn1 enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_vbp vbp en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_vbp1 vbp1 en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_dn dn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_dp dp enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_sw1_p sw1_p en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_sw1_n sw1_n enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_sw2_p sw2_p en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_sw2_n sw2_n enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_sw1_p_up sw1_p_up en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_sw1_n_up sw1_n_up en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_sw2_p_up sw2_p_up en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_sw2_n_up sw2_n_up en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_sw1_p_dn sw1_p_dn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_sw1_n_dn sw1_n_dn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_sw2_p_dn sw2_p_dn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_sw2_n_dn sw2_n_dn enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_keep_n_tail keep_n_tail en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_keep_n_src keep_n_src en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_keep_n_mirror keep_n_mirror en vdd vdd sg13_hv_pmos w=1u l=0.45u
xmoff_keep_p_tail keep_p_tail enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_keep_p_src keep_p_src enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmoff_keep_p_mirror keep_p_mirror enb gnd gnd sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
cwire_gpcs g_pcs gnd 300f                                     ; estimate, across the MPCS array and to kr_sense
cwire_gncs g_ncs gnd 200f                                     ; estimate, across the MNCS array and to kr_sense
cwire_gnsf g_nsf gnd 100f                                     ; estimate
cwire_gpsf g_psf gnd 100f                                     ; estimate
cwire_out out gnd 400f                                        ; estimate, output bus to the pads
cwire_bhn bhn gnd 100f                                        ; estimate, bias line
cwire_bhp bhp gnd 100f                                        ; estimate, bias line
cwire_ib ib gnd 50f                                           ; estimate, bias line
cwire_ibp ibp gnd 50f                                         ; estimate, bias line
.ends kr_amp_open
