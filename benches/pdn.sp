* pdn: supply current and pin levels powered down, the clock running, the logic asleep
.param acsig=0 acvdd=0
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice

* bench conditions; the bias current comes from a source of its own, so that vdd's current is the
* channel's alone
Vdd vdd 0 DC {vdd}
Vib vib 0 DC {vdd}
Ibias vib ibias DC {ibias}
Cpd pd 0 200f
Idark pd 0 DC {idark}
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* en low from the start, rst_n high
Ven en 0 DC 0
Vclk clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 DC {vdd}
.include $ROOT/benches/common/sar_logic.inc
xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en rx_channel
.control
set num_threads=1
save outp outn pd cmp_en cmp vdd#branch
* The comparator's idle output latch is symmetric on the schematic, so the operating point finds it
* balanced half-way (~47 uA through it) until the transient's rounding tips it over, in 0.1 to
* 0.6 us at tt; silicon tips over at power-up. The window is the last microsecond of four, and the
* measurement fails if cmp is not at a rail in it.
tran 1n 4u
set wr_singlescale
set wr_vecnames
let ivdd = -vdd#branch
wrdata pdn.dat ivdd v(pd) v(outp) v(outn) v(cmp_en) v(cmp)
.endc
.end
