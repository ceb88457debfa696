.subckt kr_core vdd vddd vss pvdd pgnd vin vout lx en_bias en_amp en_classd
xloop vdd vddd vss pvdd pgnd vin vout lx en_bias en_amp en_classd tap tap kr_core_open
.ends kr_core

* The stability testbench breaks the amplifier loop between tap and fb, so the blocks sit in
* kr_core_open and kr_core closes the loop.
.subckt kr_core_open vdd vddd vss pvdd pgnd vin vout lx en_bias en_amp en_classd tap fb

* ENABLES
xshift_bias vdd vddd vss en_bias bias_on bias_off kr_lshift
xshift_amp vdd vddd vss en_amp amp_on amp_off kr_lshift
xshift_classd vdd vddd vss en_classd classd_on classd_off kr_lshift

* BIAS
xbias vdd vss bias_on bias_off vref ib_amp ib_ampp ib_sense ib_comp kr_bias

* LINEAR AMPLIFIER
xamp vdd vss amp_on amp_off ib_amp ib_ampp vref vin fb tap vout g_pcs g_nsf g_psf g_ncs nsf_on psf_on kr_amp

* CURRENT SENSE AND COMPARATOR
xsense vdd vss amp_on amp_off ib_sense vout g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense kr_sense
xcomp vdd vss amp_on amp_off ib_comp isense pwm kr_comp

* DECOUPLING
* Each is damped by a series resistor near sqrt(L/C) of its bond-wire loop.
xdecap_vdd vdd decap_vdd_mid cap_cmim w=72u l=72u m=26         ; 200 pF in 7.8 pF units
xdamp_vdd decap_vdd_mid vss vss rppd w=90u l=0.5u              ; 2.2 Ohm
xdecap_vddd vddd decap_vddd_mid cap_cmim w=72u l=72u m=3       ; 23 pF, core supply of the shifters
xdamp_vddd decap_vddd_mid vss vss rppd w=30u l=0.5u            ; 6.6 Ohm

* CLASS-D STAGE
xclassd vdd vss pvdd pgnd classd_on pwm lx vout kr_classd

.ends kr_core_open
