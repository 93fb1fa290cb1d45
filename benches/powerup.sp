* powerup: calibration released at the minimum reset time after power-up
.param acsig=0 acvdd=0 trst=51u
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice

* bench conditions, with vdd and ibias ramped from 0 over 1 us
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias PWL(0 0 1u {ibias})
Cpd pd 0 200f
Idark pd 0 DC {idark}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* clock from the start
* rst_n stays low for 50 us after vdd and ibias are valid, the datasheet's minimum, which covers
* the settling of the common-mode loop on vb_bleed and of the vtune servo.
Vclk clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 PWL(0 0 {trst} 0 {trst+0.1n} {vdd})
.include $ROOT/benches/common/sar_logic.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half rx_channel
.control
set num_threads=1
save outp outn clk rst_n done vdd#branch
tran 10n 60u uic
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
let ivdd = -vdd#branch
wrdata powerup.dat vdiff v(clk) v(rst_n) v(done) ivdd
.endc
.end
