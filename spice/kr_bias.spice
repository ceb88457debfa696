.subckt kr_bias vdd vss en enb vref ib_amp ib_ampp ib_sense ib_comp
xloop vdd vss en enb vref ib_amp ib_ampp ib_sense ib_comp drive drive kr_bias_open
.ends kr_bias

* The stability testbench breaks the regulator loop between tap and fb, the
* amplifier output and the follower gate, so the devices sit in kr_bias_open
* and kr_bias closes the loop.
.subckt kr_bias_open vdd vss en enb vref ib_amp ib_ampp ib_sense ib_comp tap fb

* BETA MULTIPLIER CORE
xmp1 core_p core_p vdd vdd sg13_hv_pmos w=7u l=2u ng=1      ; 5 uA at 0.3 V overdrive, long for vdd rejection
xmp2 core_n core_p vdd vdd sg13_hv_pmos w=7u l=2u ng=1      ; matches xmp1
xmn1 core_n core_n vss vss sg13_hv_nmos w=10u l=2u ng=1     ; unit, moderate inversion at 5 uA
xmn2 core_p core_n core_s vss sg13_hv_nmos w=40u l=2u ng=4  ; K = 4 units
xrc core_s vss vss rppd w=1u l=62u                          ; 16 kOhm sets 5 uA a branch at tt

* START-UP
* The kick node compares a copy of the core current with a weak pull-up, so it
* has a DC value in every state and the zero-current state has no solution. It
* stays high while disabled, and the kick path is open then, so the core
* starts as soon as en rises.
xms1 kick vss vdd vdd sg13_hv_pmos w=0.5u l=50u ng=1        ; 0.6 to 1 uA pull-up, always on
xms2 kick core_n vss vss sg13_hv_nmos w=10u l=2u ng=1       ; matches xmn1, sinks 5 uA once the core runs
* The switch sits above the kick device, so that the node between them falls to ground while
* disabled instead of floating a threshold below vdd.
xms4 core_p en kick_src vss sg13_hv_nmos w=1u l=1u ng=1     ; switch, opens the kick path while disabled
xms3 kick_src kick vss vss sg13_hv_nmos w=1u l=10u ng=1     ; long, limits the kick to tens of uA

* REFERENCE VOLTAGE
* vref is 4/9 of a CTAT gate voltage plus a PTAT current into the divider.
xmr1 vgs core_p vdd vdd sg13_hv_pmos w=7u l=2u ng=1         ; 5 uA into diode and divider
xmd vgs vgs vss vss sg13_hv_nmos w=40u l=2u ng=4            ; low current density for a CTAT slope near -0.7 mV/K
xmr2 vref core_p vdd vdd sg13_hv_pmos w=3.8u l=2u ng=1      ; 2.7 uA PTAT term, trimmed for zero slope at tt
xra1 vgs ra1 vss rppd w=0.5u l=42.5u                          ; upper leg, 5 units of 22 kOhm
xra2 ra1 ra2 vss rppd w=0.5u l=42.5u
xra3 ra2 ra3 vss rppd w=0.5u l=42.5u
xra4 ra3 ra4 vss rppd w=0.5u l=42.5u
xra5 ra4 vref vss rppd w=0.5u l=42.5u
xrb1 vref rb1 vss rppd w=0.5u l=42.5u                         ; lower leg, 4 units
xrb2 rb1 rb2 vss rppd w=0.5u l=42.5u
xrb3 rb2 rb3 vss rppd w=0.5u l=42.5u
xrb4 rb3 vss vss rppd w=0.5u l=42.5u

* OUTPUT CURRENT REGULATOR
* The output currents are vref over an rppd resistor, which removes the
* temperature slope of the beta multiplier current.
xmt tail core_p vdd vdd sg13_hv_pmos w=3.5u l=2u ng=1       ; 2.5 uA tail
xma load vref tail vdd sg13_hv_pmos w=10u l=2u ng=1         ; input pair, weak inversion
xmb tap follow tail vdd sg13_hv_pmos w=10u l=2u ng=1
xml1 load load vss vss sg13_hv_nmos w=2u l=4u ng=1          ; mirror load
xml2 tap load vss vss sg13_hv_nmos w=2u l=4u ng=1
xcd tap vss cap_cmim w=10u l=10u                           ; 150 fF dominant pole
xmv mirror_p fb follow vss sg13_hv_nmos w=10u l=2u ng=1    ; follower onto the resistor
xrv follow vss vss rppd w=0.5u l=158u                       ; 82 kOhm, 5 uA from 0.4 V with output mirror gain

* OUTPUT MIRRORS
xmm mirror_p mirror_p vdd vdd sg13_hv_pmos w=7u l=2u ng=1   ; master, 5 uA
xmo1 ib_amp mirror_p vdd vdd sg13_hv_pmos w=28u l=2u ng=4   ; 4 x master, 20 uA
xmo2 ib_sense mirror_p vdd vdd sg13_hv_pmos w=28u l=2u ng=4 ; 4 x master, 20 uA
xmo3 ib_comp mirror_p vdd vdd sg13_hv_pmos w=28u l=2u ng=4  ; 4 x master, 20 uA
xmq mirror_n mirror_p vdd vdd sg13_hv_pmos w=7u l=2u ng=1   ; 5 uA into the sink master
xmn3 mirror_n mirror_n vss vss sg13_hv_nmos w=10u l=2u ng=1 ; sink master
xmo4 ib_ampp mirror_n vss vss sg13_hv_nmos w=37u l=2u ng=4  ; 3.7 units, drain sits 2 V above the master

* POWER-DOWN
xmp_off1 core_p en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1  ; minimum switch, no DC current when on
xmp_off2 mirror_p en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum switch
xmn_off1 core_n enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum switch
xmn_off2 tap enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; minimum switch
xmn_off3 mirror_n enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum switch
xmn_off4 tail enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; input pair off with its sources at ground
xmn_off5 load enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; minimum switch
xmn_off6 ib_amp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum switch
xmn_off7 ib_sense enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum switch
xmn_off8 ib_comp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; minimum switch
xmp_off3 ib_ampp en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1  ; minimum switch

* WIRE LOADS
cwire_amp ib_amp vss 100f                                   ; estimate, 600 um route to kr_amp
cwire_ampp ib_ampp vss 100f                                 ; estimate, 600 um route to kr_amp
cwire_sense ib_sense vss 80f                                ; estimate, 500 um route to kr_sense
cwire_comp ib_comp vss 80f                                  ; estimate, 500 um route to kr_comp
cwire_vref vref vss 100f                                    ; estimate, 600 um route to kr_amp

.ends kr_bias_open
