* ac: transimpedance of the calibrated channel
.param acsig=1 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
save outp outn
.include $ROOT/benches/common/search.inc
* Isig carries 1 A, so V(outp) - V(outn) is Zt in ohms.
ac dec 50 1e6 10e9
set wr_singlescale
set wr_vecnames
let zt = v(outp) - v(outn)
wrdata ac.dat zt
.endc
.end
