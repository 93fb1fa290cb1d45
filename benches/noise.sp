* noise: input-referred noise current of the calibrated channel, from .noise
.param acsig=1 acvdd=0
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
save outp outn
.include $ROOT/benches/common/search.inc
set wr_singlescale
set wr_vecnames
* |Zt(1 MHz)| for the referral
ac lin 1 1e6 1e6
let zt = v(outp) - v(outn)
wrdata zt1.dat zt

* output noise density, 1 MHz..2 GHz
noise v(outp,outn) Isig lin 2000 1e6 2e9 1
* The noise command leaves the integrated plot current, with each device's share of the band.
* The spectrum is in the plot before it.
print all > contrib.txt
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
