* bias: the bias block's loops in the calibrated channel (the project's stretch rows vtune,
* r_triode, iml_ratio; design review R1, R2), dark current only.
*   vtune      the triode gate voltage set by the replica servo (rests at 0 V where the
*              triodes are weakest, ss_cold)
*   r_triode   one side's triode branches in parallel, small-signal at the operating point
*              (V_DS = 0): 1 / sum of their g_ds; r_ai adds the rppd bound RB in parallel
*              (the rppd model's own small-signal resistance at its bias)
*   iml_ratio  M_L's current over its design target, 7 uA/um x 50 um = 0.35 mA (the
*              common-mode loop holds it); iml_rep_ratio is the same against the bias
*              block's replica (its current scaled by 50 um / 5 um)
.param acsig=0 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half rx_channel
.control
set num_threads=1
save outp outn
.include $ROOT/benches/common/search.inc
save outp outn xrx.xcore.vtune xrx.xcore.vcm @n.xrx.xcore.xgs.xmt_p0.nsg13_lv_pmos[gds] @n.xrx.xcore.xgs.xmt_p1.nsg13_lv_pmos[gds] @n.xrx.xcore.xgs.xml_p.nsg13_lv_pmos[ids] @n.xrx.xcore.xgs.xml_n.nsg13_lv_pmos[ids] @n.xrx.xcore.xgs.xrb_p.nr1[r_ac] @n.xrx.xcore.xbias.xmrep.nsg13_lv_pmos[ids]
op
let vtune = v(xrx.xcore.vtune)
let g_tri = @n.xrx.xcore.xgs.xmt_p0.nsg13_lv_pmos[gds] + @n.xrx.xcore.xgs.xmt_p1.nsg13_lv_pmos[gds]
let r_triode = 1 / g_tri
let r_ai = 1 / (g_tri + 1 / @n.xrx.xcore.xgs.xrb_p.nr1[r_ac])
let i_ml = (abs(@n.xrx.xcore.xgs.xml_p.nsg13_lv_pmos[ids]) + abs(@n.xrx.xcore.xgs.xml_n.nsg13_lv_pmos[ids])) / 2
let iml_ratio = i_ml / 0.35e-3
let iml_rep_ratio = i_ml / (abs(@n.xrx.xcore.xbias.xmrep.nsg13_lv_pmos[ids]) * 50 / 5)
let vout_cm = (v(outp) + v(outn)) / 2
echo "vtune = $&vtune"
echo "r_triode = $&r_triode"
echo "r_ai = $&r_ai"
echo "iml_ratio = $&iml_ratio"
echo "iml_rep_ratio = $&iml_rep_ratio"
echo "vout_cm = $&vout_cm"
.endc
.end
