* bias: operating point of the bias block in the calibrated channel, dark current only
.param acsig=0 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel

* replicas of one triode branch, RB, M_L and the bias block's MREP
* The extracted leaves renumber their devices, so these are read on mismatch-free copies whose
* terminals follow the real nodes. Keep their sizes equal to those in xschem/gain_stage.sch and
* xschem/bias.sch.
Eb_outp b_outp 0 outp 0 1
Eb_gp b_gp 0 xrx.xcore.xgs.gp 0 1
Eb_vtune b_vtune 0 xrx.vtune 0 1
Eb_vdd b_vdd 0 vdd 0 1
xb_mt b_gp b_vtune b_outp b_outp sg13_lv_pmos w=12u l=0.3u ng=2 mm_ok=0
xb_rb b_gp b_outp 0 rppd w=1e-6 l=8.5e-6 m=1 b=0 mm_ok=0
xb_ml b_outp b_gp b_vdd b_vdd sg13_lv_pmos w=240u l=0.3u ng=24 mm_ok=0
Eb_vrep b_vrep 0 xrx.xcore.xbias.vrep 0 1
xb_rep b_vrep b_vrep b_vdd b_vdd sg13_lv_pmos w=80u l=0.3u ng=8 mm_ok=0

.control
set num_threads=1
save outp outn
.include $ROOT/benches/common/search.inc
op

* AI gate resistance, six triode branches a side at V_DS = 0
let g_tri = 6 * @n.xb_mt.nsg13_lv_pmos[gds]
let g_rb = 1 / @n.xb_rb.nr1[r_ac]
let r_triode = 1 / g_tri
let r_ai = 1 / (g_tri + g_rb)
let triode_share = g_tri / (g_tri + g_rb)

* M_L against 3 x MREP, each at its real terminals
let i_ml = abs(@n.xb_ml.nsg13_lv_pmos[ids])
let i_rep = abs(@n.xb_rep.nsg13_lv_pmos[ids])
let iml_ratio = i_ml / (3 * i_rep)
let i_ml_ua = 1e6 * i_ml

let vtune = v(xrx.vtune)
let vout_cm = (v(outp) + v(outn)) / 2
echo "vtune = $&vtune"
echo "r_triode = $&r_triode"
echo "r_ai = $&r_ai"
echo "triode_share = $&triode_share"
echo "iml_ratio = $&iml_ratio"
echo "i_ml_ua = $&i_ml_ua"
echo "vout_cm = $&vout_cm"
.endc
.end
