* sat: saturation margins at the calibrated code, dark current only
.param acsig=0 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel

* replicas of the gain stage's and the TIA pair's devices
* The extracted leaves split their devices into fingers and renumber them, so each is read on a
* mismatch-free copy whose terminals follow the real nodes. Keep their sizes equal to those in
* xschem/gain_stage.sch and xschem/tia_pair.sch.
Ec_outn c_outn 0 outn 0 1
Ec_outp c_outp 0 outp 0 1
Ec_inp c_inp 0 xrx.xcore.tia_m 0 1
Ec_inn c_inn 0 xrx.xcore.tia_r 0 1
Ec_gn c_gn 0 xrx.xcore.xgs.gn 0 1
Ec_gp c_gp 0 xrx.xcore.xgs.gp 0 1
Ec_bleed c_bleed 0 xrx.xcore.vb_bleed 0 1
Ec_vdd c_vdd 0 vdd 0 1
xr_min_p c_outn c_inp 0 0 sg13_lv_nmos w=10u l=0.25u ng=2 mm_ok=0
xr_min_n c_outp c_inn 0 0 sg13_lv_nmos w=10u l=0.25u ng=2 mm_ok=0
xr_ml_n c_outn c_gn c_vdd c_vdd sg13_lv_pmos w=240u l=0.3u ng=24 mm_ok=0
xr_ml_p c_outp c_gp c_vdd c_vdd sg13_lv_pmos w=240u l=0.3u ng=24 mm_ok=0
xr_mb_n c_outn c_bleed c_vdd c_vdd sg13_lv_pmos w=24u l=0.5u ng=6 mm_ok=0
xr_mb_p c_outp c_bleed c_vdd c_vdd sg13_lv_pmos w=24u l=0.5u ng=6 mm_ok=0
Ec_pd c_pd 0 pd 0 1
Ec_in_r c_in_r 0 xrx.xcore.in_r 0 1
Ec_tia_m c_tia_m 0 xrx.xcore.tia_m 0 1
Ec_tia_r c_tia_r 0 xrx.xcore.tia_r 0 1
Ec_vbp c_vbp 0 xrx.xcore.vbp_tia 0 1
xr_m1m c_tia_m c_pd 0 0 sg13_lv_nmos w=48u l=0.13u ng=8 mm_ok=0
xr_m2m c_tia_m c_tia_m 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 mm_ok=0
xr_m3m c_tia_m c_vbp c_vdd c_vdd sg13_lv_pmos w=60u l=0.5u ng=12 mm_ok=0
xr_m1r c_tia_r c_in_r 0 0 sg13_lv_nmos w=48u l=0.13u ng=8 mm_ok=0
xr_m2r c_tia_r c_tia_r 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 mm_ok=0
xr_m3r c_tia_r c_vbp c_vdd c_vdd sg13_lv_pmos w=60u l=0.5u ng=12 mm_ok=0

.control
set num_threads=1
save outp outn
.include $ROOT/benches/common/search.inc
op
* V_DS - V_DSAT in mV, with PSP's own vdss as V_DSAT

* gain stage: input pair, loads, bleeds
let min_p = 1000 * (@n.xr_min_p.nsg13_lv_nmos[vds] - @n.xr_min_p.nsg13_lv_nmos[vdss])
let min_n = 1000 * (@n.xr_min_n.nsg13_lv_nmos[vds] - @n.xr_min_n.nsg13_lv_nmos[vdss])
let ml_n = 1000 * (@n.xr_ml_n.nsg13_lv_pmos[vds] - @n.xr_ml_n.nsg13_lv_pmos[vdss])
let ml_p = 1000 * (@n.xr_ml_p.nsg13_lv_pmos[vds] - @n.xr_ml_p.nsg13_lv_pmos[vdss])
let mb_n = 1000 * (@n.xr_mb_n.nsg13_lv_pmos[vds] - @n.xr_mb_n.nsg13_lv_pmos[vdss])
let mb_p = 1000 * (@n.xr_mb_p.nsg13_lv_pmos[vds] - @n.xr_mb_p.nsg13_lv_pmos[vdss])

* TIA pair, main and replica: input, diode, load
let m1m = 1000 * (@n.xr_m1m.nsg13_lv_nmos[vds] - @n.xr_m1m.nsg13_lv_nmos[vdss])
let m2m = 1000 * (@n.xr_m2m.nsg13_lv_nmos[vds] - @n.xr_m2m.nsg13_lv_nmos[vdss])
let m3m = 1000 * (@n.xr_m3m.nsg13_lv_pmos[vds] - @n.xr_m3m.nsg13_lv_pmos[vdss])
let m1r = 1000 * (@n.xr_m1r.nsg13_lv_nmos[vds] - @n.xr_m1r.nsg13_lv_nmos[vdss])
let m2r = 1000 * (@n.xr_m2r.nsg13_lv_nmos[vds] - @n.xr_m2r.nsg13_lv_nmos[vdss])
let m3r = 1000 * (@n.xr_m3r.nsg13_lv_pmos[vds] - @n.xr_m3r.nsg13_lv_pmos[vdss])

* margin over the input pair, headroom over every device
let margin = min_p
if min_n < margin
  let margin = min_n
end
let headroom = margin
compose others values ml_n ml_p mb_n mb_p m1m m2m m3m m1r m2r m3r
if vecmin(others) < headroom
  let headroom = vecmin(others)
end
let vout_cm = 0.5 * (v(outp) + v(outn))

echo "margin_mv = $&margin"
echo "headroom_mv = $&headroom"
echo "min_p_mv = $&min_p"
echo "min_n_mv = $&min_n"
echo "ml_n_mv = $&ml_n"
echo "ml_p_mv = $&ml_p"
echo "mb_n_mv = $&mb_n"
echo "mb_p_mv = $&mb_p"
echo "m1m_mv = $&m1m"
echo "m2m_mv = $&m2m"
echo "m3m_mv = $&m3m"
echo "m1r_mv = $&m1r"
echo "m2r_mv = $&m2r"
echo "m3r_mv = $&m3r"
echo "vout_cm_v = $&vout_cm"
.endc
.end
