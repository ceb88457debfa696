.subckt kr_classd vdd gnd pvdd pgnd en enb pwm lx

* INPUT GATES
* high_request is low while pwm is high and the stage is enabled
xmxn1 high_request pwm xmid gnd sg13_hv_nmos w=8u l=0.45u ; drives 60 fF of NOR input
xmxn2 xmid en gnd gnd sg13_hv_nmos w=8u l=0.45u
xmxp1 high_request pwm vdd vdd sg13_hv_pmos w=8u l=0.45u
xmxp2 high_request en vdd vdd sg13_hv_pmos w=8u l=0.45u

* low_request is high while pwm is low and the stage is enabled
xmyp1 ymid pwm vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2 ; stacked pair drives 40 fF of NAND input
xmyp2 low_request enb ymid vdd sg13_hv_pmos w=16u l=0.45u ng=2
xmyn1 low_request pwm gnd gnd sg13_hv_nmos w=4u l=0.45u
xmyn2 low_request enb gnd gnd sg13_hv_nmos w=4u l=0.45u

* HIGH-SIDE CHAIN
* The NOR waits for gate_low to fall below its trip point, so MPH turns on only after MNL is off.
* The NOR trip point sits low because of its PMOS stack, which widens the margin.
xmap1 amid high_request pvdd pvdd sg13_hv_pmos w=4u l=0.45u ; weak stack, sets the dead time
xmap2 high1 gate_low amid pvdd sg13_hv_pmos w=4u l=0.45u
xman1 high1 high_request pgnd pgnd sg13_hv_nmos w=10u l=0.45u
xman2 high1 gate_low pgnd pgnd sg13_hv_nmos w=10u l=0.45u

xmbp high2 high1 pvdd pvdd sg13_hv_pmos w=70u l=0.45u ng=7 ; 180 fF input, FO4
xmbn high2 high1 pgnd pgnd sg13_hv_nmos w=35u l=0.45u ng=4
xmcp high3 high2 pvdd pvdd sg13_hv_pmos w=280u l=0.45u ng=28 ; 0.71 pF input, FO4
xmcn high3 high2 pgnd pgnd sg13_hv_nmos w=140u l=0.45u ng=14
xmdp gate_high high3 pvdd pvdd sg13_hv_pmos w=1140u l=0.45u ng=114 ; 2.9 pF input, a quarter of MPH gate
xmdn gate_high high3 pgnd pgnd sg13_hv_nmos w=570u l=0.45u ng=57

* LOW-SIDE CHAIN
* The NAND waits for gate_high to rise above its trip point, so MNL turns on only after MPH is off
xmep1 low1 low_request pvdd pvdd sg13_hv_pmos w=12u l=0.45u ng=2 ; FO4 into low2, turns MNL off
xmep2 low1 gate_high pvdd pvdd sg13_hv_pmos w=12u l=0.45u ng=2
xmen1 low1 low_request emid pgnd sg13_hv_nmos w=1u l=0.6u ; weak stack, sets the dead time
xmen2 emid gate_high pgnd pgnd sg13_hv_nmos w=1u l=0.6u

xmfp low2 low1 pvdd pvdd sg13_hv_pmos w=32u l=0.45u ng=4 ; 80 fF input, FO4
xmfn low2 low1 pgnd pgnd sg13_hv_nmos w=16u l=0.45u ng=2
xmgp low3 low2 pvdd pvdd sg13_hv_pmos w=125u l=0.45u ng=13 ; 0.32 pF input, FO4
xmgn low3 low2 pgnd pgnd sg13_hv_nmos w=62u l=0.45u ng=7
xmhp gate_low low3 pvdd pvdd sg13_hv_pmos w=480u l=0.45u ng=48 ; 1.2 pF input, a quarter of MNL gate
xmhn gate_low low3 pgnd pgnd sg13_hv_nmos w=240u l=0.45u ng=24

* POWER SWITCHES
* Conduction loss equals switching loss at 6 MHz, the geometric centre of 3 to 12 MHz, for the
* load current of a 0.5 to 2.3 V sine into 25 Ohm and 440 pJ a cycle at tt
xmph lx gate_high pvdd pvdd sg13_hv_pmos w=7000u l=0.45u ng=700 ; 1.15 Ohm at ss_hot, 0.76 Ohm at tt
xmnl lx gate_low pgnd pgnd sg13_hv_nmos w=2800u l=0.45u ng=280 ; 0.69 Ohm at ss_hot, 0.50 Ohm at tt

.ends kr_classd
