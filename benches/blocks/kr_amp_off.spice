* kr_amp disabled, output held from 0 V to 2.4 V
.include corner.spice
.include $ROOT/spice/kr_amp.spice

* SUPPLY
* The bias block is off when the amplifier is disabled, so ib and ibp carry nothing here.
vdd vdd 0 {vdd}
ven en 0 0
venb enb 0 {vdd}
iib 0 ib 0
iibp ibp 0 0
vrefsrc vrefs 0 0
rref vrefs vref 10k
vinsrc vins 0 0.5
rin vins vin 1k

xamp vdd 0 en enb ib ibp vref vin tap tap out g_pcs g_nsf g_psf g_ncs kr_amp
vhold out 0 0

.control
set num_threads=1
save vdd#branch @n.xamp.xmpcs.nsg13_hv_pmos[ids] @n.xamp.xmncs.nsg13_hv_nmos[ids] @n.xamp.xmnsf.nsg13_hv_nmos[ids] @n.xamp.xmpsf.nsg13_hv_pmos[ids]
dc vhold 0 2.4 0.1
let ipcs = abs(@n.xamp.xmpcs.nsg13_hv_pmos[ids])
let incs = abs(@n.xamp.xmncs.nsg13_hv_nmos[ids])
let insf = abs(@n.xamp.xmnsf.nsg13_hv_nmos[ids])
let ipsf = abs(@n.xamp.xmpsf.nsg13_hv_pmos[ids])
let idd = abs(i(vdd))
let a = vecmax(ipcs)*1e6
let b = vecmax(incs)*1e6
let c = vecmax(insf)*1e6
let d = vecmax(ipsf)*1e6
let e = vecmax(idd)*1e6
echo "mpcs_off_ua = $&a"
echo "mncs_off_ua = $&b"
echo "mnsf_off_ua = $&c"
echo "mpsf_off_ua = $&d"
echo "idd_off_ua = $&e"
.endc
.end
