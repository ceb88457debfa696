.subckt kr_comp vdd vss en enb ib isense pwm

* ENABLE
* Series switches open both input currents while disabled, and every node is then pulled to a
* rail. The sources of isense and ib are off by then.
xmsi isense en sense_in vss sg13_hv_nmos w=20u l=0.45u ng=2 ; 5 mV drop at 500 uA, tt
xmsb ib en bias_in vss sg13_hv_nmos w=4u l=0.45u
xmoi sense_in enb vss vss sg13_hv_nmos w=1u l=0.45u
xmob bias_in enb vss vss sg13_hv_nmos w=1u l=0.45u
xmoa compare enb vss vss sg13_hv_nmos w=2u l=0.45u ; holds pwm low
xmosense isense enb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum switch
xmobias ib enb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum switch
xmofold fold en vdd vdd sg13_hv_pmos w=2u l=0.45u ; minimum switch

* INPUT MIRRORS
* isense is folded through an NMOS and a PMOS mirror so that it sources into the
* compare node, where the thresholds sink it
xm1 sense_in sense_in vss vss sg13_hv_nmos w=80u l=2u ng=8 ; area for matching, its drain sits up to 1.5 V below that of xm2
xm2 fold sense_in vss vss sg13_hv_nmos w=80u l=2u ng=8 ; 1.1 V input at 500 uA, inside the sense compliance
xm3 fold fold vdd vdd sg13_hv_pmos w=20u l=0.7u ng=4 ; small, the compare node is slow
xm4 compare fold vdd vdd sg13_hv_pmos w=20u l=0.7u ng=4

* THRESHOLDS
* Unit of 0.5u/1.5u per finger, so that Ith1 = 5 ib and Ith2 = 12.5 ib by finger count. Long,
* narrow units run in strong inversion, where a threshold offset moves the current least, and
* keep the gate area on the compare node near that of the old 2u/0.5u unit.
xmb bias_in bias_in vss vss sg13_hv_nmos w=1u l=1.5u ng=2 ; 20 uA diode, 2 units
xmt1 compare bias_in vss vss sg13_hv_nmos w=5u l=1.5u ng=10 ; Ith1, 10 units
xmt2 window bias_in vss vss sg13_hv_nmos w=12.5u l=1.5u ng=25 ; Ith2, 25 units

* Ith2 is added while pwm is low, so the stage turns on at Ith1 + Ith2 and off at Ith1.
* A wider switch couples enough of the window_on edge into compare to ring pwm at the trip.
* The switch follows pwm rather than pwm_inverse, so that the loop includes the 110 fF on pwm.
* Closed on compare and pwm_inverse alone, a few fF, it flipped in 0.3 ns after a slow
* approach, and the whole-circuit runs stepped 0.5 ns into the flip and stopped. This costs
* 2 uA of falling trip.
xmsw compare window_on window vss sg13_hv_nmos w=4u l=0.45u ; window near 1.7 V at the trip, xmt2 saturated

* OUTPUT
* The first inverter switches near 2.3 V at tt. There the drain-voltage errors of xm4 and of the
* thresholds offset that of xm2.
xma1n pwm_inverse compare vss vss sg13_hv_nmos w=0.5u l=1.5u ; weak, sets the high trip voltage
xma1p pwm_inverse compare vdd vdd sg13_hv_pmos w=8u l=0.45u
xma2n pwm pwm_inverse vss vss sg13_hv_nmos w=4u l=0.45u ; drives 60 fF of class-D input gates
xma2p pwm pwm_inverse vdd vdd sg13_hv_pmos w=8u l=0.45u
xma3n window_on pwm vss vss sg13_hv_nmos w=1u l=0.45u ; follows pwm itself
xma3p window_on pwm vdd vdd sg13_hv_pmos w=2u l=0.45u

* THRESHOLD REPLICA
* Left alone, compare rests against vdd with xm4 in triode while isense is above Ith1, and on a
* falling ramp it has to slew 0.8 V on a small current before pwm turns, which put the falling
* trip 5 uA low. xrcompare ties compare to vref, a copy of the first inverter with its input on its
* output, so compare sits at the switching voltage and moves 50 mV a microampere, with xm4
* saturated. No current flows in xrcompare at the trip itself.
xmrp vref vref replica_supply vdd sg13_hv_pmos w=8u l=0.45u ; as xma1p
xmrn vref vref vss vss sg13_hv_nmos w=0.5u l=1.5u ; as xma1n
xmren replica_supply enb vdd vdd sg13_hv_pmos w=16u l=0.45u ; 15 mV drop at 50 uA
xrcompare compare vref vss rppd w=0.5u l=96u ; 50 kOhm, 2 ns with the compare node

.ends kr_comp
