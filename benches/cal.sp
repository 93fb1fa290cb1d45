* cal: the calibration loop on transistors (rows offset, cal_cycles, offset_pretrim, power).
* The channel with sar_cal through d_cosim (Verilator, build/cosim/sar_cal_cosim.so from
* `make cosim`): 20 MHz clock with rising edges at 25 ns + k x 50 ns, rst_n low at start and
* released at 200 ns, 2 us, dark current only. Starts from the DC operating point.
.param acsig=0 acvdd=0
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/conditions.inc
Vclk clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 PWL(0 0 200n 0 200.1n {vdd})
* sar_cal: in = {cmp, rst_n, clk}, out = {done, cmp_en, half, code[4:0]}; d_cosim lists
* each vector most significant bit first
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sar d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so" delay=100p
Ain [cmp rst_n clk] [d_cmp d_rst d_clk] sar_in
Asar [d_cmp d_rst d_clk] [d_done d_en d_half d_c4 d_c3 d_c2 d_c1 d_c0] sar
Aout [d_done d_en d_half d_c4 d_c3 d_c2 d_c1 d_c0] [done cmp_en half c4 c3 c2 c1 c0] sar_out
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half rx_channel
.control
set num_threads=1
save outp outn clk rst_n done vdd#branch
tran 0.1n 2u
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
let ivdd = -vdd#branch
wrdata cal.dat vdiff v(clk) v(rst_n) v(done) ivdd
.endc
.end
