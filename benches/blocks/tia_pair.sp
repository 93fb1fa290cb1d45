tia_pair block bench: transimpedance, bandwidth, loop gain (Tian), DC levels, supply current

* stand-ins: photodiode, next stage's input, the DAC's common-mode share, vbp_tia decoupling
.param cpd=200f cgs2=80f idac_cm=16u cdec=2p

vdd   vdd  0 {vdd}
vdda  vdda 0 {vdd}

* vbp_tia's contract reference, decoupled as the bias block decouples its lines
* Every copy has its own, so that no AC signal crosses between the copies.
.subckt vbpref vbp vdd
xmref vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref  vbp 0 50u
cdec  vbp vdd {cdec}
.ends

* copy A: main TIA's Zt, DC levels, supply current on its own vdda
xrefa vbpa vdd vbpref
xa    pda inra pda inra tma tra vbpa vdda vdda 0 tia_pair
cpda  pda 0 {cpd}
idka  pda 0 {idark}
idma  vdd pda {idac_cm}
idra  vdd inra {idac_cm}
cgma  tma 0 {cgs2}
cgra  tra 0 {cgs2}
isiga pda 0 dc 0 ac 1

* copy R: replica's Zt
xrefr vbpr vdd vbpref
xr    pdr inrr pdr inrr tmr trr vbpr vdd vdd 0 tia_pair
cpdr  pdr 0 {cpd}
idkr  pdr 0 {idark}
idmr  vdd pdr {idac_cm}
idrr  vdd inrr {idac_cm}
cgmr  tmr 0 {cgs2}
cgrr  trr 0 {cgs2}
isigr inrr 0 dc 0 ac 1

* copy V: voltage injection between pd and fb_m
* Vinj and Vprb carry 0 V at DC, so each loop is probed at its own operating point.
xrefv vbpv vdd vbpref
xv    pdv inrv fbv inrv tmv trv vbpv vdd vdd 0 tia_pair
vinj  pdv fbv dc 0 ac 1
cpdv  pdv 0 {cpd}
idkv  pdv 0 {idark}
idmv  vdd pdv {idac_cm}
idrv  vdd inrv {idac_cm}
cgmv  tmv 0 {cgs2}
cgrv  trv 0 {cgs2}

* copy I: current injection at pd, Vprb reading the feedback resistor's share
xrefi vbpi vdd vbpref
xi    pdi inri fbi inri tmi tri vbpi vdd vdd 0 tia_pair
vprb  pdi fbi dc 0
iinj  0 pdi dc 0 ac 1
cpdi  pdi 0 {cpd}
idki  pdi 0 {idark}
idmi  vdd pdi {idac_cm}
idri  vdd inri {idac_cm}
cgmi  tmi 0 {cgs2}
cgri  tri 0 {cgs2}

.control
set num_threads=1
save v(pda) v(tma) v(inra) v(tra) i(vdda) v(vdda) v(trr) v(fbv) v(pdv) i(vprb)
save @n.xa.xm1m.nsg13_lv_nmos[vsat] @n.xa.xm3m.nsg13_lv_pmos[vsat] @n.xa.xm1m.nsg13_lv_nmos[gm]
save @n.xa.xm2m.nsg13_lv_nmos[gm] @n.xa.xm1m.nsg13_lv_nmos[ids] @n.xa.xm2m.nsg13_lv_nmos[ids]

op
let vin_dc   = v(pda)
let vout_dc  = v(tma)
let vin_r_dc = v(inra)
let vout_r_dc = v(tra)
let i_pair_ma = -i(vdda)*1e3
let i_tia_ma = i_pair_ma/2
echo "vin_dc = $&vin_dc"
echo "vout_dc = $&vout_dc"
echo "vin_r_dc = $&vin_r_dc"
echo "vout_r_dc = $&vout_r_dc"
let vdiff_mv = (v(tma) - v(tra))*1e3
echo "vdiff_mv = $&vdiff_mv"
echo "i_pair_ma = $&i_pair_ma"
echo "i_tia_ma = $&i_tia_ma"
* saturation margins of the main TIA: V_DS - V_DSAT of the input NMOS, V_SD and its margin for the load
let sat_m1_mv = @n.xa.xm1m.nsg13_lv_nmos[vsat]*1e3
let vsd_m3_mv = (v(vdda) - v(tma))*1e3
let sat_m3_mv = @n.xa.xm3m.nsg13_lv_pmos[vsat]*1e3
let gm1_ms = @n.xa.xm1m.nsg13_lv_nmos[gm]*1e3
let gm2_ms = @n.xa.xm2m.nsg13_lv_nmos[gm]*1e3
let id1_ma = @n.xa.xm1m.nsg13_lv_nmos[ids]*1e3
let id2_ma = @n.xa.xm2m.nsg13_lv_nmos[ids]*1e3
echo "sat_m1_mv = $&sat_m1_mv"
echo "vsd_m3_mv = $&vsd_m3_mv"
echo "sat_m3_mv = $&sat_m3_mv"
echo "gm1_ms = $&gm1_ms"
echo "gm2_ms = $&gm2_ms"
echo "id1_ma = $&id1_ma"
echo "id2_ma = $&id2_ma"

ac dec 50 1meg 10g
* transimpedance of the main and the replica TIA
let zt = v(tma)
let ztr = v(trr)
let zdb = db(zt)
let zt_se_ohm = mag(zt[0])
let zt_se_ohm_r = mag(ztr[0])
let zdb0 = zdb[0]
let zdb3 = zdb0 - 3
let pk = vecmax(zdb) - zdb0
let peaking_db = pk
if pk lt 0
  let peaking_db = 0
end
meas ac bw3 when zdb=zdb3 fall=1
let bw_mhz = bw3/1e6
echo "zt_se_ohm = $&zt_se_ohm"
echo "zt_se_ohm_r = $&zt_se_ohm_r"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* loop gain of the main TIA, Tv = -V(fb)/V(pd) and Ti = i_rf/i_gate
let tv = -v(fbv)/v(pdv)
let irf = i(vprb)
let ti = irf/(1 - irf)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let t_dc_db = db(tl[0])
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm_deg = 180 + phu
let fu_mhz = fu/1e6
echo "loop_dc_db = $&t_dc_db"
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"
wrdata tia_pair_ac.txt zdb tmag tph

* input-referred noise of the main TIA alone, 1 MHz..2 GHz and 1 MHz..1 GHz
* The band is the channel's, but the channel's roll-off is missing here.
set ztv = $&zt_se_ohm
save onoise_spectrum
noise v(tma) isiga dec 50 1meg 2g
setplot noise1
let s2 = onoise_spectrum^2
let vn2 = integ(s2)
let irn_na = sqrt(vn2[length(vn2)-1])/$ztv*1e9
let vn2_1g = vecmax(vn2 * (frequency le 1.001e9))
let irn_1g_na = sqrt(vn2_1g)/$ztv*1e9
echo "irn_na = $&irn_na"
echo "irn_1g_na = $&irn_1g_na"
.endc
.end
