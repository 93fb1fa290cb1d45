offset_dac block bench: DC transfer over the 32 codes, half step, 15 -> 16 settling

Vdd vdd 0 {vdd}
* vb_dac from 8 uA into 8 diode-connected units, the bias block's reference at its contract size
Iref vb_dac 0 8u
XB1 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB3 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB5 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB6 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB7 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB8 vb_dac vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs held at 0.6 V, the TIA inputs at tt, by sources that read the currents
Vm idac_m 0 {vout}
Vr idac_r 0 {vout}
.param vout=0.6

* code and half: DC values set by the .control loop; the PWL is the 15 -> 16 step (100 ps edges)
V4 code4 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
V3 code3 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
V2 code2 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
V1 code1 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
V0 code0 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vh half 0 dc 0

Xdac code4 code3 code2 code1 code0 half vb_dac idac_m idac_r vdd vss offset_dac
Vss vss 0 0

.options method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let vh = 1.0 * @vdd[dc]
let dv = vector(32)
let it = vector(32)
let dv16h = 0
let vsd_min = 0
let mar6 = 0
let mar5 = 0
let ddv05 = 0
let vout0 = 1.0 * @vm[dc]
let settle = 0

* every code, with the headroom of one unit of each group at code 16
let c = 0
while c lt 32
  let b4 = vh * (floor(c/16) - 2*floor(c/32))
  let b3 = vh * (floor(c/8) - 2*floor(c/16))
  let b2 = vh * (floor(c/4) - 2*floor(c/8))
  let b1 = vh * (floor(c/2) - 2*floor(c/4))
  let b0 = vh * (c - 2*floor(c/2))
  alter @v4[dc] = $&b4
  alter @v3[dc] = $&b3
  alter @v2[dc] = $&b2
  alter @v1[dc] = $&b1
  alter @v0[dc] = $&b0
  op
  let const.dv[c] = 1e6 * (i(vr) - i(vm))
  let const.it[c] = 1e6 * (i(vr) + i(vm))
  if c = 16
    let vsd_m = 10
    let mar_m = 10
    let vds = @n.xdac.xmu4_0.nsg13_lv_pmos[vds]
    let mar = vds - @n.xdac.xmu4_0.nsg13_lv_pmos[vdss]
    if vds lt vsd_m
      let vsd_m = vds
    end
    if mar lt mar_m
      let mar_m = mar
    end
    let vds = @n.xdac.xmu3_0.nsg13_lv_pmos[vds]
    let mar = vds - @n.xdac.xmu3_0.nsg13_lv_pmos[vdss]
    if vds lt vsd_m
      let vsd_m = vds
    end
    if mar lt mar_m
      let mar_m = mar
    end
    let vds = @n.xdac.xmu2_0.nsg13_lv_pmos[vds]
    let mar = vds - @n.xdac.xmu2_0.nsg13_lv_pmos[vdss]
    if vds lt vsd_m
      let vsd_m = vds
    end
    if mar lt mar_m
      let mar_m = mar
    end
    let vds = @n.xdac.xmu1_0.nsg13_lv_pmos[vds]
    let mar = vds - @n.xdac.xmu1_0.nsg13_lv_pmos[vdss]
    if vds lt vsd_m
      let vsd_m = vds
    end
    if mar lt mar_m
      let mar_m = mar
    end
    let vds = @n.xdac.xmu0_0.nsg13_lv_pmos[vds]
    let mar = vds - @n.xdac.xmu0_0.nsg13_lv_pmos[vdss]
    if vds lt vsd_m
      let vsd_m = vds
    end
    if mar lt mar_m
      let mar_m = mar
    end
    let vds = @n.xdac.xmuh.nsg13_lv_pmos[vds]
    let mar = vds - @n.xdac.xmuh.nsg13_lv_pmos[vdss]
    if vds lt vsd_m
      let vsd_m = vds
    end
    if mar lt mar_m
      let mar_m = mar
    end
    let const.vsd_min = vsd_m
    let const.mar6 = mar_m

  end
  destroy op1
  let c = c + 1
end
* half step at code 16
alter @v4[dc] = $&vh
alter @v3[dc] = 0
alter @v2[dc] = 0
alter @v1[dc] = 0
alter @v0[dc] = 0
alter @vh[dc] = $&vh
op
let const.dv16h = 1e6 * (i(vr) - i(vm))
destroy op1
alter @vh[dc] = 0
* unit headroom and output shift at code 16 with the outputs at 0.5 V, the TIA inputs at ss_cold
alter @vm[dc] = 0.5
alter @vr[dc] = 0.5
alter @v4[dc] = $&vh
op
let mar_m = 10
let mar = @n.xdac.xmu4_0.nsg13_lv_pmos[vds] - @n.xdac.xmu4_0.nsg13_lv_pmos[vdss]
if mar lt mar_m
  let mar_m = mar
end
let mar = @n.xdac.xmu3_0.nsg13_lv_pmos[vds] - @n.xdac.xmu3_0.nsg13_lv_pmos[vdss]
if mar lt mar_m
  let mar_m = mar
end
let mar = @n.xdac.xmu2_0.nsg13_lv_pmos[vds] - @n.xdac.xmu2_0.nsg13_lv_pmos[vdss]
if mar lt mar_m
  let mar_m = mar
end
let mar = @n.xdac.xmu1_0.nsg13_lv_pmos[vds] - @n.xdac.xmu1_0.nsg13_lv_pmos[vdss]
if mar lt mar_m
  let mar_m = mar
end
let mar = @n.xdac.xmu0_0.nsg13_lv_pmos[vds] - @n.xdac.xmu0_0.nsg13_lv_pmos[vdss]
if mar lt mar_m
  let mar_m = mar
end
let mar = @n.xdac.xmuh.nsg13_lv_pmos[vds] - @n.xdac.xmuh.nsg13_lv_pmos[vdss]
if mar lt mar_m
  let mar_m = mar
end
let const.mar5 = mar_m
let d05 = 1e6 * (i(vr) - i(vm))
let const.ddv05 = d05 - dv[16]
destroy op1
alter @vm[dc] = $&vout0
alter @vr[dc] = $&vout0
setplot const

* lsb, dnl, monotonicity, half step, total current
let lsb = (dv[24] - dv[8]) / 16 / 2
let step = vector(31)
let k = 0
while k lt 31
  let step[k] = (dv[k+1] - dv[k]) / 2
  let k = k + 1
end
let dnl = step / lsb - 1
let dnl_max = maximum(abs(dnl))
let mono = 1
if minimum(step) le 0
  let mono = 0
end
let half_ua = (dv16h - dv[16]) / 2
let itot = maximum(it) - minimum(it)

* settling of I(idac_r) - I(idac_m) after the 15 -> 16 step at 10 ns
* The transient's operating point takes the dc values, so they are set to code 15, where the
* PWL starts.
alter @v4[dc] = 0
alter @v3[dc] = $&vh
alter @v2[dc] = $&vh
alter @v1[dc] = $&vh
alter @v0[dc] = $&vh
tran 5p 210n
let d = 1e6 * (i(vr) - i(vm))
let dstep = dv[16] - dv[15]
let bad = abs(d - dv[16]) gt 0.01 * abs(dstep)
let tlast = maximum(bad * time)
let const.settle = (tlast - 10.05e-9) * 1e9
setplot const

* table and figures
echo "* code  Idiff_uA  Itotal_uA"
let c = 0
while c lt 32
  let x1 = dv[c]
  let x2 = it[c]
  echo "* $&c $&x1 $&x2"
  let c = c + 1
end
echo "lsb_ua = $&lsb"
echo "dnl_max_lsb = $&dnl_max"
echo "monotonic = $&mono"
echo "half_ua = $&half_ua"
echo "i_total_ua = $&itot"
let itm = mean(it)
echo "i_total_mean_ua = $&itm"
echo "settle_ns = $&settle"
echo "unit_vsd_min_v = $&vsd_min"
echo "unit_sat_margin_v = $&mar6"
echo "unit_sat_margin_v_at_0v5 = $&mar5"
echo "idiff_shift_ua_at_0v5 = $&ddv05"
.endc
.end
