strongarm block bench: decision time, +/-1 mV decisions, kickback, supply current

Vdd vdd 0 {vdd}
* 20 MHz clock, high (reset) first, falling at 25 ns + k x 50 ns
Vclk clk 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
* cmp_en = vdd + gain x v(ens): gain 0 holds it high, and part B sets gain -1 so that cmp_en
* falls at 40 ns, after one decision
Vens ens 0 pwl(0 0 40n 0 40.1n {vdd})
Een cmp_en vdd ens 0 0
.param vcm=0.6

* inputs alternating +/-1 mV, each changed 5 ns after a decision
* Each pin is driven through 1 kOhm and loaded by 250 fF, as by the channel's output and its
* sampler.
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

* part A: 8 decisions, +1 mV first
save clk cmp inp inn srcp srcn vdd#branch
tran 5p 400n
* With --seed, ok = 0 can be the sample's offset beyond the 1 mV input rather than a slow
* decision, and t_decide_ns is then no decision time.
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
* glitch check: one cmp edge a decision, 7 in all or 8 when cmp starts low
* The SR latch can glitch while both latch nodes fall together.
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

* part B: idle (cmp_en = 0), clock running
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
