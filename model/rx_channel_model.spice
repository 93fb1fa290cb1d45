* rx_channel as its Verilog-A model (model/rx_channel.va, compiled by `make model` into
* build/model/rx_channel.osdi), with the ports of spice/rx_channel.spice. A deck loads the
* OSDI file (pre_osdi in its .control block) and gives the model card rx_channel_fit: the
* fitted parameters of a corner, as benches/model.py writes them, or the typical defaults of
* the Verilog-A file with `.model rx_channel_fit rx_channel_va`.

.subckt rx_channel vdd vss ibias pd outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half
nrx vdd vss ibias pd outp outn clk cmp_en cmp code4 code3 code2 code1 code0 half rx_channel_fit
.ends rx_channel
