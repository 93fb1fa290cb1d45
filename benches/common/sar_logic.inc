* sar_cal through d_cosim, built by make cosim
* d_cosim lists each port vector most significant bit first: in {en, cmp, rst_n, clk} and out
* {done, cmp_en, half, code[4:0]}.
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so" delay=100p
Ain [en cmp rst_n clk] [d_en_in d_cmp d_rst d_clk] sar_in
Asar [d_en_in d_cmp d_rst d_clk] [d_done d_en d_half d_c4 d_c3 d_c2 d_c1 d_c0] sar
Aout [d_done d_en d_half d_c4 d_c3 d_c2 d_c1 d_c0] [done cmp_en half c4 c3 c2 c1 c0] sar_out
