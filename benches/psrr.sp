* psrr: differential output over supply ripple of the calibrated channel
.param acsig=0 acvdd=1
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
save outp outn
.include $ROOT/benches/common/search.inc
* 1 V of AC on vdd, read at 100 MHz
ac dec 20 1e6 1e9
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
wrdata psrr.dat vdiff
.endc
.end
