.subckt kr_classd vdd vss pvdd pgnd en pwm lx vout

* INPUT GATES
* high_request is low while pwm is high and the stage is enabled
xmxn1 high_request pwm xmid vss sg13_hv_nmos w=8u l=0.45u ; drives 60 fF of NOR input
xmxn2 xmid en_q vss vss sg13_hv_nmos w=8u l=0.45u
xmxp1 high_request pwm vdd vdd sg13_hv_pmos w=8u l=0.45u
xmxp2 high_request en_q vdd vdd sg13_hv_pmos w=8u l=0.45u
xmxh xmid en_q vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; holds the stack node when disabled

* low_request is high while pwm is low and the stage is enabled
xmyp1 ymid pwm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 ; stacked pair drives 40 fF of NAND input
xmyp2 low_request enb_q ymid vdd sg13_hv_pmos w=16u l=0.45u ng=2
xmyn1 low_request pwm vss vss sg13_hv_nmos w=4u l=0.45u
xmyn2 low_request enb_q vss vss sg13_hv_nmos w=4u l=0.45u
xmyh ymid en_q vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; holds the stack node when disabled

* HIGH-SIDE CHAIN
* The NOR waits for gate_low to fall below its trip point, so MPH turns on only after MNL is off.
* The NOR trip point sits low because of its PMOS stack, which widens the margin.
xmap1 amid high_request pvdd pvdd sg13_hv_pmos w=4u l=0.45u ; weak stack, sets the dead time
xmap2 high1 gate_low amid pvdd sg13_hv_pmos w=4u l=0.45u
xman1 high1 high_request pgnd pgnd sg13_hv_nmos w=10u l=0.45u
xman2 high1 gate_low pgnd pgnd sg13_hv_nmos w=10u l=0.45u
xmah amid enb_q pgnd pgnd sg13_hv_nmos w=0.5u l=0.45u ; holds the stack node when disabled

xmbp high2 high1 pvdd pvdd sg13_hv_pmos w=70u l=0.45u ng=7 ; 180 fF input, FO4
xmbn high2 high1 pgnd pgnd sg13_hv_nmos w=35u l=0.45u ng=4
xmcp high3 high2 pvdd pvdd sg13_hv_pmos w=280u l=0.45u ng=28 ; 0.71 pF input, FO4
xmcn high3 high2 pgnd pgnd sg13_hv_nmos w=140u l=0.45u ng=14

* MPH GATE DRIVE
* The last stage is weak and drives MPH's gate through its Miller plateau, where xmiller sets the
* lx slew to about 1 V/ns. Both lx edges then take about 2.5 ns and the coil's winding capacitance
* puts only a few mV on the load. xmiller rather than a weaker stage alone keeps the turn-on and
* turn-off delays near 6 ns at tt.
xmdp gate_high high3 pvdd pvdd sg13_hv_pmos w=60u l=0.45u ng=6 ; sets the lx fall time
xmdn gate_high high3 pgnd pgnd sg13_hv_nmos w=20u l=0.45u ng=2 ; sets the lx rise time
xmiller gate_high lx cap_cmim w=63u l=63u ; 6 pF, twice MPH gate-drain, bottom plate on lx

* MPH OFF DETECTOR
* While lx falls, MPH's gate sits on its Miller plateau only a few hundred mV below the off state,
* so no logic threshold on gate_high separates the two at every corner. A replica of MPH against a
* weak sink raises high_off once MPH carries less than 875 times the sink current. The sink is
* strongest at ff, 3.6 V and -20 C, where MPH still carries some 40 mA on the plateau. A replica of
* half this width fires on the plateau there, and MNL then follows MPH by less than 1 ns.
xmkp sense gate_high pvdd pvdd sg13_hv_pmos w=8u l=0.45u ; trips at 10 to 27 mA in MPH
xmkn sense pvdd pgnd pgnd sg13_hv_nmos w=0.5u l=8u ; 11 to 31 uA over corners
xmlp high_off sense pvdd pvdd sg13_hv_pmos w=2u l=0.45u
xmln high_off sense pgnd pgnd sg13_hv_nmos w=1u l=0.45u

* MPH OFF HOLD
* Once MPH is off and commanded off, xmqp holds its gate at pvdd. This ends the slow tail after the
* plateau and keeps xmiller from turning MPH back on when MNL pulls lx down at light load.
xmrp1 hold high_off pvdd pvdd sg13_hv_pmos w=32u l=0.45u ng=4 ; FO4 into xmqp
xmrp2 hold high2 pvdd pvdd sg13_hv_pmos w=32u l=0.45u ng=4
xmrn1 hold high_off rmid pgnd sg13_hv_nmos w=16u l=0.45u ng=2
xmrn2 rmid high2 pgnd pgnd sg13_hv_nmos w=16u l=0.45u ng=2
xmqp gate_high hold pvdd pvdd sg13_hv_pmos w=400u l=0.45u ng=40 ; 36 mA through xmiller on a hard MNL edge
xmup held hold pvdd pvdd sg13_hv_pmos w=4u l=0.45u
xmun held hold pgnd pgnd sg13_hv_nmos w=2u l=0.45u

* LOW-SIDE CHAIN
* The NAND waits for held, so MNL turns on only after MPH is off and its gate is held
xmep1 low1 low_request pvdd pvdd sg13_hv_pmos w=12u l=0.45u ng=2 ; FO4 into low2, turns MNL off
xmep2 low1 held pvdd pvdd sg13_hv_pmos w=4u l=0.45u
xmen1 low1 low_request emid pgnd sg13_hv_nmos w=4u l=0.45u
xmen2 emid held pgnd pgnd sg13_hv_nmos w=4u l=0.45u

xmfp low2 low1 pvdd pvdd sg13_hv_pmos w=32u l=0.45u ng=4 ; 80 fF input, FO4
xmfn low2 low1 pgnd pgnd sg13_hv_nmos w=16u l=0.45u ng=2
xmgp low3 low2 pvdd pvdd sg13_hv_pmos w=125u l=0.45u ng=13 ; 0.32 pF input, FO4
xmgn low3 low2 pgnd pgnd sg13_hv_nmos w=62u l=0.45u ng=7

* MNL GATE DRIVE
* Both MNL edges move lx only between ground and the clamp, so neither needs speed. Slow edges keep
* the 0.5 V step on lx from ringing the lx and vout bond wires. The step follows MNL's gate from
* about 0.7 to 1.5 V, so it is set by xmhp at ff, 3.6 V and -20 C, where twice this width put
* 22 mV on the load.
xmhp gate_low low3 pvdd pvdd sg13_hv_pmos w=30u l=0.45u ng=3 ; turn-on in about 4 ns
xmhn gate_low low3 pgnd pgnd sg13_hv_nmos w=24u l=0.45u ng=3 ; turn-off in about 2 ns

* POWER SWITCHES
* Sized for conduction loss equal to switching loss at 6 MHz with 440 pJ a cycle at tt. The shaped
* edges raise the switching energy to about 610 pJ, and the balance has not been redone.
xmph lx gate_high pvdd pvdd sg13_hv_pmos w=7000u l=0.45u ng=700 ; 1.15 Ohm at ss_hot, 0.76 Ohm at tt
xmnl lx gate_low pgnd pgnd sg13_hv_nmos w=2800u l=0.45u ng=280 ; 0.69 Ohm at ss_hot, 0.50 Ohm at tt

* LX CLAMP
* MNL's reverse channel alone leaves lx near -0.9 V at ss, so the Schottky carries the coil current
* in every dead time and after en falls.
xclamp pgnd lx pgnd schottky_nbl1 Nx=10 Ny=10 m=6 ; 120 mA at -0.65 V, 1.2 pF on lx

* COIL DAMPING
* With both power switches off, lx floats and the coil rings with about 15 pF at 26 to 29 MHz. While
* the stage is off a transmission gate joins lx to vout through about 400 Ohm, near sqrt(L/C) of that
* tank. The resistor sits on the lx side, so an NMOS source on lx cannot conduct from vout while lx
* sits at -0.7 V in each dead time.
* The switch turns on only once en is low, MPH is held off and MNL's gate is low, because turned on
* with en it carried 4 mA from lx at vdd into vout. The chains are enabled (en_q, enb_q) only once
* the switch is off, so MPH and MNL never conduct across it; disabling stays immediate.
xmsap1 damp_n en sap1 pvdd sg13_hv_pmos w=8u l=0.45u ; three in series, damp_n rises after en falls
xmsap2 sap1 hold sap2 pvdd sg13_hv_pmos w=8u l=0.45u ; no race there, so slow is fine
xmsap3 sap2 gate_low pvdd pvdd sg13_hv_pmos w=8u l=0.45u
xmsan1 damp_n en pgnd pgnd sg13_hv_nmos w=8u l=0.45u ; 0.15 pF of NMOS gate and xmsbp/xmsbn at the en rise
xmsan2 damp_n hold pgnd pgnd sg13_hv_nmos w=1u l=0.45u ; keeps the switch off while MPH is not held off
xmsan3 damp_n gate_low pgnd pgnd sg13_hv_nmos w=1u l=0.45u ; keeps the switch off while MNL's gate is up
xmsbp damp_p damp_n pvdd pvdd sg13_hv_pmos w=32u l=0.45u ng=4 ; 0.3 pF of PMOS gate
xmsbn damp_p damp_n pgnd pgnd sg13_hv_nmos w=8u l=0.45u ; turns the PMOS on, no race there
xmscp1 enb_q en vdd vdd sg13_hv_pmos w=8u l=0.45u ; disables the chains at once when en falls
xmscp2 enb_q damp_p vdd vdd sg13_hv_pmos w=8u l=0.45u
xmscn1 enb_q damp_p scn vss sg13_hv_nmos w=1u l=0.45u ; weak stack, enables the chains only after damp_p
xmscn2 scn en vss vss sg13_hv_nmos w=1u l=0.45u
xmsch scn en vdd vdd sg13_hv_pmos w=0.5u l=0.45u ; holds the stack node when disabled
xmsdp en_q enb_q vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 ; 20 fF of input gates, as en drove
xmsdn en_q enb_q vss vss sg13_hv_nmos w=8u l=0.45u
xdamp_coil lx damp_mid pgnd rppd w=8u l=11u ; 366 Ohm at tt, 405 at wcs; 8 um wide for 7 mA at en fall
xmtn damp_mid damp_n vout pgnd sg13_hv_nmos w=100u l=0.45u ng=10 ; with xmtp under 70 Ohm from 0 to 2.5 V at ss
xmtp damp_mid damp_p vout pvdd sg13_hv_pmos w=200u l=0.45u ng=20 ; carries the top of the range

* DECOUPLING
* Damped by a series resistor near sqrt(L/C) of the 1 nH loop through the pvdd and pgnd bond wires
xdecap pvdd decap_mid cap_cmim w=72u l=72u m=64 ; 500 pF in 7.8 pF units, 0.33 mm2
xdamp decap_mid pgnd pgnd rppd w=140u l=0.5u ; 1.4 Ohm

* WIRE LOADS
cwire_pwm pwm vss 50f ; estimate, 300 um from kr_comp
cwire_high gate_high pgnd 0.3p ; estimate, gate bus along the MPH array
cwire_low gate_low pgnd 0.2p ; estimate, gate bus along the MNL array
cwire_lx lx pgnd 1p ; estimate, lx bus from both arrays and the clamp to the pads
cwire_vout vout vss 0.1p ; estimate, 300 um from the damping switch by the lx pads to the vout bus

.ends kr_classd
