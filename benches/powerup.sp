* powerup: calibration released at the minimum reset time after power-up (second review of
* the plan, case 1). vdd and the bias current ramp from 0 over 1 us; the clock runs from
* the start; rst_n is released 50 us after vdd and ibias are valid (the datasheet's minimum
* rst_n low time, which covers the settling of the slow common-mode loop on vb_bleed and of
* the vtune servo); the run goes on to 60 us. Figures, by the cal bench's definitions:
*   residual_mv          |Vdiff| over 200 ns from 100 ns after done rises
*   residual_settled_mv  |Vdiff| over the last 200 ns of the run, 8 us after calibration
*   done_cycles          rising clock edges from release to done
.param acsig=0 acvdd=0 trst=51u
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias PWL(0 0 1u {ibias})
Cpd pd 0 200f
Idark pd 0 DC {idark}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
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
