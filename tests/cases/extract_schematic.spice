.subckt kr_amp vdd gnd in out
xmp out in vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmn out in gnd gnd sg13_hv_nmos w=30u l=0.45u ng=3
xmnb bias bias gnd gnd sg13_hv_nmos w=10u l=1u
xmpb bias in vdd vdd sg13_hv_pmos w=5u l=1u
xr out fbk gnd rppd w=1u l=40u
xc fbk gnd cap_cmim w=10u l=10u
.ends kr_amp
