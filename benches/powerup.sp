* powerup: power-up with en low, a reset pulsed while powered down, then en raised once vdd and ibias are valid
.param acsig=0 acvdd=0
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice

* bench conditions, with vdd and ibias ramped from 0 over 1 us
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias PWL(0 0 1u {ibias})
Cpd pd 0 200f
Idark pd 0 DC {idark}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* clock from the start; rst_n released at 300 ns and pulsed low again at 600 ns, both while en is
* low; en rises at 1.1 us, and the logic's wake count holds the search until the loops have settled
Vclk clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 PWL(0 0 300n 0 300.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
Ven en 0 PWL(0 0 1.1u 0 1.1001u {vdd})
.include $ROOT/benches/common/sar_logic.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
save outp outn clk en done vdd#branch
tran 10n 56u uic
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
let ivdd = -vdd#branch
wrdata powerup.dat vdiff v(clk) v(en) v(done) ivdd
.endc
.end
