* comparator: input offset of the StrongARM comparator in its own bench (design review R6).
* The comparator alone, each input driven from an ideal source through 1 kOhm with 250 fF at
* the pin (the channel output and its load), input common mode 0.6 V, cmp_en high, the
* 20 MHz clock falling at 25 ns + k x 50 ns. The offset is found by a 14-step binary search
* of a DC differential input over +/-10 mV; each trial clocks three decisions and reads the
* third, so kickback residues of the clocked steady state are included.
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE({vdd} 0 25n 100p 100p 24.9n 50n)
Ven cmp_en 0 {vdd}
.param vd=0
Vsp srcp 0 {0.6 + vd/2}
Vsn srcn 0 {0.6 - vd/2}
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 250f
Csn inn 0 250f
Xsa inp inn clk cmp_en cmp vdd 0 strongarm
.option method=gear reltol=1e-4
.control
set num_threads=1
save cmp vdd
let lo = -10e-3
let hi = 10e-3
let n = 0
while n lt 14
  let x = (lo + hi) / 2
  alterparam vd = $&x
  reset
  tran 10p 145n
  let cl = v(cmp)[length(v(cmp)) - 1]
  let vh = v(vdd)[length(v(vdd)) - 1]
  if cl gt 0.5 * vh
    let hi = x
  else
    let lo = x
  end
  destroy
  let n = n + 1
end
let offs = 1e3 * (lo + hi) / 2
echo "offset_mv = $&offs"
.endc
.end
