.subckt kr_sense vdd gnd en enb ib out g_pcs g_nsf g_psf g_ncs nsf_on psf_on isense

* BIAS
xmnbias ib ib gnd gnd sg13_hv_nmos w=10u l=1u ng=1               ; 20 uA reference diode
xmnoff sum ib gnd gnd sg13_hv_nmos w=112.5u l=1u ng=12           ; Ioff = 11.25 x ib = 225 uA

* REPLICAS
xmpcsr srca g_pcs vdd vdd sg13_hv_pmos w=15u l=0.45u ng=2        ; MPCS / 100
xmnsfr sum g_nsf out gnd sg13_hv_nmos w=4u l=0.45u ng=1          ; MNSF / 100, drain near the MP1 drain voltage
xmpsfr snkd g_psf out out sg13_hv_pmos w=6u l=0.45u ng=1         ; MPSF / 100
xmncsr snkc g_ncs gnd gnd sg13_hv_nmos w=5u l=0.45u ng=1         ; MNCS / 100

* SOURCE CURRENT
xmnsrca srca srca gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1
xmnsrcb sum srca gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1

* SINK CURRENT
xmpsnkc snkc snkc vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmpsnkcb sum snkc vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmnsnkd snkd snkd gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1
xmnsnkdb snkf snkd gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1
xmpsnkf snkf snkf vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2
xmpsnkfb sum snkf vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2

* OUTPUT MIRROR
xmpsum sum sum vdd vdd sg13_hv_pmos w=60u l=0.45u ng=6           ; Ioff plus source minus sink
xmpout isense sum vdd vdd sg13_hv_pmos w=60u l=0.45u ng=6

.ends kr_sense
