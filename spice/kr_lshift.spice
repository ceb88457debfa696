.subckt kr_lshift vdd vddd vss in out outb

* INPUT INVERTER
xmpi inb in vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1       ; drives one gate, 1.08 V supply at ss_cold
xmni inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* LATCH
* Node set follows in, node reset is its complement.
xmns reset in vss vss sg13_hv_nmos w=10u l=0.45u ng=2       ; 260 uA at 1.08 V gate, ss_cold, 7 x the PMOS load
xmnr set inb vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xmps reset set vdd vdd sg13_hv_pmos w=1u l=2u ng=1          ; weak load, 36 uA at ss_cold
xmpr set reset vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* CORE SUPPLY DETECTOR
* Node absent is pulled low only by vddd. With vddd at 0 nothing pulls it
* down, so leakage and the hold device take it to vdd, and the capacitor
* takes it up with vdd on a vdd ramp. Neither state draws current.
* If vddd collapses while vdd stays up, only leakage lifts the node, which
* takes about 1 ms at ff_hot and longer than 50 ms at tt and ss_cold.
xmdet absent vddd vss vss sg13_hv_nmos w=4u l=0.45u ng=1    ; beats the hold device from 0.6 V at tt, 0.72 V at ss_cold
xmleak absent vdd vdd vdd sg13_hv_pmos w=10u l=0.45u ng=1   ; always off, its leakage lifts the node
xmhold absent present vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ; 2 uA hold, weak so vddd can take it back
xcramp vdd absent cap_cmim w=8u l=8u                        ; 100 fF against about 20 fF to vss
xmpp present absent vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xmnp present absent vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* FORCED OFF WITHOUT VDDD
xmfs set absent vss vss sg13_hv_nmos w=2u l=0.45u ng=1      ; far stronger than the PMOS load
xmfr reset present vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* OUTPUT INVERTERS
xmpo out reset vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1       ; 1 pF in about 5 ns at ss
xmno out reset vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmpb outb set vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1
xmnb outb set vss vss sg13_hv_nmos w=3u l=0.45u ng=1

* WIRE LOADS
cwire_out out vss 0.1p                                      ; estimate, enable line across the die
cwire_outb outb vss 0.1p                                    ; estimate

.ends kr_lshift
