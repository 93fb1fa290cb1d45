* rx_channel: the jinpeak-rx receiver channel over its five leaves
.include $ROOT/spice/wire_loads.spice

* the channel with its three loops open for the loop-gain benches: the main TIA between pd and
* fb_m, the common-mode loop between vcm_in and vcm, the vtune servo between vtune_fb and vtune
.subckt rx_channel_core vdd vss ibias pd fb_m vcm_in vcm vtune_fb vtune outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half en
* the replica's feedback stays closed on in_r, with its dummy and the DAC's replica output
xtia  pd in_r fb_m in_r tia_m tia_r vbp_tia en vdd vss tia_pair
xgs   tia_m tia_r outp outn vtune vb_bleed vcm vdd vss gain_stage
xbias ibias vcm_in vbp_tia vtune vtune_fb vb_bleed vb_dac en vdd vss bias
xdac  code4 code3 code2 code1 code0 half vb_dac pd in_r vdd vss offset_dac
xcmp  outp outn clk cmp_en cmp vdd vss strongarm
* routing between blocks; the drawn gain stage brings its own wiring from its extraction
xwire pd fb_m in_r tia_m tia_r outp outn vcm vtune vb_bleed vbp_tia vb_dac code4 code3 code2 code1 code0 half clk cmp_en cmp vss wire_loads
* the triode wells' junction to the substrate, which no netlist carries
xwells outp outn vss triode_wells
.ends rx_channel_core

.subckt rx_channel vdd vss ibias pd outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half en
xcore vdd vss ibias pd pd vcm vcm vtune vtune outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half en rx_channel_core
.ends rx_channel
