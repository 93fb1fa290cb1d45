* cal: calibration of the channel by sar_cal through d_cosim
.param acsig=0 acvdd=0
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/conditions.inc

* 20 MHz clock, rst_n released at 200 ns
Vclk clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 PWL(0 0 200n 0 200.1n {vdd})
.include $ROOT/benches/common/sar_logic.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
save outp outn clk rst_n done vdd#branch
tran 1n 1.4u
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
let ivdd = -vdd#branch
wrdata cal.dat vdiff v(clk) v(rst_n) v(done) ivdd
.endc
.end
