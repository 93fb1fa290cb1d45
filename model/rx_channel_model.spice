* rx_channel as its Verilog-A model, with the ports of spice/rx_channel.spice
* a deck loads build/model/rx_channel.osdi with pre_osdi and supplies the card rx_channel_fit,
* a corner's fit from benches/model.py or `.model rx_channel_fit rx_channel_va` for the defaults

.subckt rx_channel vdd vss ibias pd outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half en
nrx vdd vss ibias pd outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half en rx_channel_fit
.ends rx_channel
