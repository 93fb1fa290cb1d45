* wake: the channel from its en-low operating point back to its calibrated, awake state
.param acsig=0 acvdd=0 awake=1 ten=100n
.option method=gear reltol=1e-4
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/common/channel.inc

* en of the channel: high throughout while awake = 1, else low until ten with a 100 ps edge
Vwake en_w 0 PWL(0 {vdd*awake} {ten} {vdd*awake} {ten+100p} {vdd})

* test pulses of 5 uA for 2 ns, 1 us after ten and every 2 us
Itest pd 0 PULSE(0 5u {ten+1u} 100p 100p 2n 2u)

xrx vdd 0 ibias pd outp outn clk cmp_en cmp c4 c3 c2 c1 c0 half en_w rx_channel
.control
set num_threads=1
save outp outn xrx.vtune xrx.xcore.vb_bleed
.include $ROOT/benches/common/search.inc
set wr_singlescale
set wr_vecnames

* awake operating point at the calibrated code
* nutmeg vectors stay in the plot that made them, so the references are kept in variables
op
let ref = v(outp) - v(outn)
set ref_vdiff = "$&ref"
let ref = (v(outp) + v(outn)) / 2
set ref_cm = "$&ref"
let ref = v(xrx.vtune)
set ref_vtune = "$&ref"
let ref = v(xrx.xcore.vb_bleed)
set ref_vb_bleed = "$&ref"

* the awake channel's first test pulse
tran 10n 1.2u
let pulse = v(outp) - v(outn) - $ref_vdiff
meas tran pk_max MAX pulse from=1.1u to=1.15u
meas tran pk_min MIN pulse from=1.1u to=1.15u
let ref = pk_max
if abs(pk_min) gt abs(pk_max)
  let ref = pk_min
end
set ref_peak = "$&ref"
echo "ref_vdiff = $ref_vdiff"
echo "ref_cm = $ref_cm"
echo "ref_vtune = $ref_vtune"
echo "ref_vb_bleed = $ref_vb_bleed"
echo "ref_peak = $ref_peak"
echo "$ref_vdiff $ref_cm $ref_vtune $ref_vb_bleed $ref_peak" > wake_ref.txt

* the wake from the en-low operating point
* The run stops 100 ns after each test pulse to judge the 2 us before it, and ends once three
* windows in a row (6 us) are inside every band, or at 60 us.
alterparam awake = 0
reset
set tp = 1.1e-6
set clean = 0
delete all
stop when time > 1.2e-6
tran 10n 60u
while $clean lt 3
  let t_now = time[length(time) - 1]
  if t_now ge 59.9u
    break
  end
  let vd = v(outp) - v(outn)
  let dev_diff = abs(vd - $ref_vdiff)
  let dev_cm = abs((v(outp) + v(outn)) / 2 - $ref_cm)
  let dev_vtune = abs(v(xrx.vtune) / $ref_vtune - 1)
  let dev_bleed = abs(v(xrx.xcore.vb_bleed) / $ref_vb_bleed - 1)
  let w_from = $tp - 1.9e-6
  let t_base = $tp - 0.1e-9
  let t_end = $tp + 50e-9
  let ok = 1
  if w_from gt 100e-9
    meas tran w_diff MAX dev_diff from=$&w_from to=$tp
    meas tran w_cm MAX dev_cm from=$&w_from to=$tp
    meas tran w_vtune MAX dev_vtune from=$&w_from to=$tp
    meas tran w_bleed MAX dev_bleed from=$&w_from to=$tp
    if w_diff gt 10e-3
      let ok = 0
    end
    if w_cm gt 10e-3
      let ok = 0
    end
    if w_vtune gt 0.02
      let ok = 0
    end
    if w_bleed gt 0.02
      let ok = 0
    end
  else
    let ok = 0
  end
  meas tran base FIND vd AT=$&t_base
  let pulse = vd - base
  meas tran w_max MAX pulse from=$tp to=$&t_end
  meas tran w_min MIN pulse from=$tp to=$&t_end
  let w_pk = w_max
  if abs(w_min) gt abs(w_max)
    let w_pk = w_min
  end
  if abs(w_pk / $ref_peak - 1) gt 0.05
    let ok = 0
  end
  let next = ($clean + 1) * ok
  set clean = "$&next"
  let next = $tp + 2e-6
  set tp = "$&next"
  let next = $tp + 100e-9
  delete all
  stop when time > $&next
  resume
end
let vdiff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let vtune = v(xrx.vtune)
let vb_bleed = v(xrx.xcore.vb_bleed)
wrdata wake.dat vdiff cm vtune vb_bleed
.endc
.end
