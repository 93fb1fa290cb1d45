strongarm block bench: decision time, +/-1 mV decisions, kickback, supply current
* Bench elements outside the leaf: each input is driven from an ideal source through 1 kOhm with
* 250 fF at the pin (the channel output and its sampler load); CM 0.6 V; 20 MHz clock 0/vdd, 100 ps
* edges, high first (reset), falling at 25 ns + k*50 ns; cmp_en = 1.
* Part A: differential input alternating +1 mV, -1 mV, ... (changed at 30 ns + k*50 ns, i.e. after
*   each decision, 45 ns before the next), 8 decisions: ok, t_decide_ns, kickback_mv, i_avg_ua.
* Part B: one +1 mV decision, then cmp_en = 0 from 40 ns with the clock and the input running:
*   i_idle_ua and idle_hold_ok (cmp holds its 1).
* The input offset and the isolation's time constant, at the channel's output common mode, are
* the comparator bench's (benches/comparator.py).
* With --seed N, ok = 0 only says that the sample's |offset| exceeds the 1 mV test input, and
* t_decide_ns is then not a decision time.

Vdd vdd 0 {vdd}
Vclk clk 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
* cmp_en = vdd - gain * v(ens): gain 0 holds it at vdd (parts A, C); part B sets gain 1 so
* cmp_en falls at 40 ns, after one decision
Vens ens 0 pwl(0 0 40n 0 40.1n {vdd})
Een cmp_en vdd ens 0 0
.param vcm=0.6

Vcm cm 0 {vcm}
Vd dp 0 pwl(0 0.5m 30n 0.5m 30.1n -0.5m 80n -0.5m 80.1n 0.5m 130n 0.5m 130.1n -0.5m
+ 180n -0.5m 180.1n 0.5m 230n 0.5m 230.1n -0.5m 280n -0.5m 280.1n 0.5m 330n 0.5m 330.1n -0.5m)
Ep sp1 cm dp 0 1
En sn1 cm dp 0 -1
Vtp srcp sp1 dc 0
Vtn srcn sn1 dc 0
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 250f
Csn inn 0 250f

Xsa inp inn clk cmp_en cmp vdd vss strongarm
Vss vss 0 0

.options method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let vh = 1.0 * @vdd[dc]
let ok = 1
let tdmax = 0
let kick = 0
let kickd = 0
let edges = 0
let edges_exp = 0
let iavg = 0
let iidle = 0
let holdok = 1

* ---- Part A: 8 decisions, +1 mV first ----
save clk cmp inp inn srcp srcn vdd#branch
tran 5p 400n
let k = 1
while k le 8
  let tf = 25.05e-9 + 50e-9 * (k - 1)
  let inwin = (time gt tf) * (time lt tf + 20e-9)
  if (k - 2 * floor(k / 2)) eq 1
    let hit = inwin * (v(cmp) gt 0.9 * vh)
  else
    let hit = inwin * (v(cmp) lt 0.1 * vh)
  end
  let tt = time + (1 - hit)
  let td = vecmin(tt) - tf
  if td gt 20e-9
    let const.ok = 0
  else
    if k ge 2
      if td gt const.tdmax
        let const.tdmax = td
      end
    end
  end
  let k = k + 1
end
* glitch check: cmp edges over the run must equal the decisions' toggles (7, or 8 when cmp
* starts low), i.e. no SR-latch glitch while the latch nodes fall together
let lv = v(cmp) gt 0.5 * vh
let n = length(lv)
let const.edges = mean(abs(lv[1,n-1] - lv[0,n-2])) * (n - 1)
let const.edges_exp = 8 - lv[0]
if const.edges ne const.edges_exp
  let const.ok = 0
end
* kickback: the pin's departure from its source, outside 3 ns after each source step
let quiet = (time gt 5n) * ((time - 30e-9 - 50e-9 * floor((time - 30e-9) / 50e-9)) gt 3e-9)
let dk = quiet * abs(v(inp) - v(srcp))
let dk2 = quiet * abs(v(inn) - v(srcn))
let const.kick = 1e3 * vecmax(vecmax(dk) + 0 * dk2)
if vecmax(dk2) gt vecmax(dk)
  let const.kick = 1e3 * vecmax(dk2)
end
let dkd = quiet * abs(v(inp) - v(inn) - v(srcp) + v(srcn))
let const.kickd = 1e3 * vecmax(dkd)
meas tran iav avg i(vdd) from=50n to=400n
let const.iavg = -1e6 * iav
destroy tran1

* ---- Part B: idle (cmp_en = 0), clock running ----
alter @een[gain] = -1
tran 5p 300n
* the +1 mV decision at 25 ns sets cmp; it must hold from 40 ns on while the input alternates
let low = (time gt 40e-9) * (v(cmp) lt 0.9 * vh)
if vecmax(low) gt 0
  let const.holdok = 0
end
meas tran iid avg i(vdd) from=60n to=300n
let const.iidle = -1e6 * iid
destroy tran1
setplot const
let tdns = tdmax * 1e9
echo "t_decide_ns = $&tdns"
echo "ok = $&ok"
echo "cmp_edges = $&edges"
echo "cmp_edges_expected = $&edges_exp"
echo "kickback_mv = $&kick"
echo "kickback_diff_mv = $&kickd"
echo "i_avg_ua = $&iavg"
echo "i_idle_ua = $&iidle"
echo "idle_hold_ok = $&holdok"
.endc
.end
