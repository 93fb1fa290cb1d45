* rx_channel: the jinpeak-rx receiver channel, the level above the five xschem leaves.
* It wires tia_pair, gain_stage, bias, offset_dac and strongarm; it has no devices of its own
* beyond the estimated wire loads of its nets (spice/wire_loads.spice).
*
* Ports of rx_channel
*   vdd vss      one supply for the whole channel, bias and comparator
*   ibias        bias current input (50 uA from vdd into this pin)
*   pd           photodiode node, the main TIA's input; the signal current is drawn out of it
*   outp outn    differential output to the TDC sampler: Zt = (V(outp) - V(outn)) / I_signal > 0
*   clk cmp_en   comparator clock (it fires on the falling edge) and its enable from the logic
*   cmp          comparator decision to the logic, 1 when V(outp) > V(outn)
*   code4..code0 offset DAC code from the logic; a higher code raises V(outp) - V(outn)
*   half         DAC half step from the logic: 1 moves V(outp) - V(outn) down by 1/2 LSB
*
* rx_channel_core is the same channel with its three feedback loops open, each at one net
* whose two ends are brought out; rx_channel joins each pair. The loop-gain benches
* instantiate the core and inject between the ends.
*   pd, fb_m        the main TIA's input and its feedback resistor's end (design review R4)
*   vcm_in, vcm     the bias block's common-mode input and the gain stage's sense node
*   vtune_fb, vtune the servo replica triode's gate and the servo's output to the triodes
* The replica's feedback end is joined to its input inside the core, where the replica's
* 200 fF dummy and the DAC's replica output also meet.
*
* xwire holds the routing between blocks; the gain stage is drawn, so its own wiring comes
* from its extraction (wire_loads_gain_stage stays for the benches that keep its schematic).
* xwells carries the triode wells' junction to the substrate, which no netlist has.
.include $ROOT/spice/wire_loads.spice

.subckt rx_channel_core vdd vss ibias pd fb_m vcm_in vcm vtune_fb vtune outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half
xtia  pd in_r fb_m in_r tia_m tia_r vbp_tia vdd vss tia_pair
xgs   tia_m tia_r outp outn vtune vb_bleed vcm vdd vss gain_stage
xbias ibias vcm_in vbp_tia vtune vtune_fb vb_bleed vb_dac vdd vss bias
xdac  code4 code3 code2 code1 code0 half vb_dac pd in_r vdd vss offset_dac
xcmp  outp outn clk cmp_en cmp vdd vss strongarm
xwire pd fb_m in_r tia_m tia_r outp outn vcm vtune vb_bleed vbp_tia vb_dac code4 code3 code2 code1 code0 half clk cmp_en cmp vss wire_loads
xwells outp outn vss triode_wells
.ends rx_channel_core

.subckt rx_channel vdd vss ibias pd outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half
xcore vdd vss ibias pd pd vcm vcm vtune vtune outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half rx_channel_core
.ends rx_channel
