* sat: saturation margin of the gain stage's input pair, calibrated, dark current only
* (row sat, run at 1.08 V and -20 C at every process corner; design review R1).
* margin = min over the two input devices of V_DS - V_DSAT, V_DSAT being the model's own
* saturation voltage (PSP's vdss) at that bias.
.param acsig=0 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half rx_channel
.control
set num_threads=1
save outp outn
.include $ROOT/benches/common/search.inc
op
let m_p = @n.xrx.xcore.xgs.xmin_p.nsg13_lv_nmos[vds] - @n.xrx.xcore.xgs.xmin_p.nsg13_lv_nmos[vdss]
let m_n = @n.xrx.xcore.xgs.xmin_n.nsg13_lv_nmos[vds] - @n.xrx.xcore.xgs.xmin_n.nsg13_lv_nmos[vdss]
let margin = 1000 * m_p
if m_n < m_p
  let margin = 1000 * m_n
end
let vout_cm = 0.5 * (v(outp) + v(outn))
echo "margin_mv = $&margin"
echo "vout_cm_v = $&vout_cm"
.endc
.end
