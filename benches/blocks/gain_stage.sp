gain_stage block bench: gain stage with its bias block, AI loads vs the resistor-loaded reference (R11)
* Inputs: ideal DC at the TIA output level. The level is that of a diode-connected copy of the input
* device at 0.87 mA (0.60 V at tt), so it tracks the NMOS V_GS over corners like the TIA's output.
* vofs moves both inputs (CM loop check), vdm splits them (input mismatch for the supply-ripple run).
.param vofs=0 vdm=0 acd=1 acs=0 rl=4.6 ibl_p=0.6m ibl_n=0.6m

vdd vdd 0 dc {vdd} ac {acs}
iib vdd ib dc {ibias}
itia vdd vt dc 0.87m
xdt vt vt 0 0 sg13_lv_nmos w=20u l=0.25u ng=4
vinp ap vt dc {vofs+vdm/2} ac {acd/2}
vinn an vt dc {vofs-vdm/2} ac {acd/2} 180
* TIA stand-in on the signal path: flat, two real poles at 1.24 GHz (-3 dB at 800 MHz), DC passed
* through unchanged. The stage alone is measured from inp-inn, the channel from the source.
r1p ap bp 1k
c1p bp 0 128.4f
e2p cp 0 bp 0 1
r2p cp dp 1k
c2p dp 0 128.4f
einp inp 0 dp 0 1
r1n an bn 1k
c1n bn 0 128.4f
e2n cn 0 bn 0 1
r2n cn dn 1k
c2n dn 0 128.4f
einn inn 0 dn 0 1

xgs inp inn outp outn vtune vb_bleed vcm vdd 0 gain_stage
xb ib vcm vbp_tia vtune vtune vb_bleed vb_dac vdd 0 bias
clp outp 0 {cload}
cln outn 0 {cload}
* stand-in loads for the other blocks' bias lines: a TIA load copy (W=60u at 1.5 mA) and one DAC unit
xtl tl vbp_tia vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
vtl tl 0 0.6
xdu du vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1
vdu du 0 0.6

* R11 reference: the same input devices; each side's AI branches (M_L and triodes) become one rppd
* of equal |A(1 MHz)| (found below), the bleed an ideal source of its operating current (CM loop
* frozen); sense resistors and loads unchanged.
xrin_p outn_r inp 0 0 sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrin_n outp_r inn 0 0 sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrl_n vdd outn_r 0 rppd w=4e-6 l={rl*1e-6} m=1 b=0
xrl_p vdd outp_r 0 rppd w=4e-6 l={rl*1e-6} m=1 b=0
ibl_n vdd outn_r dc {ibl_n}
ibl_p vdd outp_r dc {ibl_p}
xrs_n outn_r vcm_r 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
xrs_p outp_r vcm_r 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
clpr outp_r 0 {cload}
clnr outn_r 0 {cload}

.control
set num_threads=1
option reltol=1e-4
save all @n.xgs.xrb_n.nr1[r_ac] @n.xrl_n.nr1[r_ac] @n.xgs.xmt_n0.nsg13_lv_pmos[gds] @n.xgs.xmt_n1.nsg13_lv_pmos[gds] @n.xgs.xmin_p.nsg13_lv_nmos[ids] @n.xgs.xmin_n.nsg13_lv_nmos[ids] @n.xgs.xml_p.nsg13_lv_pmos[ids] @n.xgs.xml_n.nsg13_lv_pmos[ids] @n.xgs.xmb_p.nsg13_lv_pmos[ids] @n.xgs.xmb_n.nsg13_lv_pmos[ids] @n.xgs.xmin_p.nsg13_lv_nmos[vds] @n.xgs.xmin_n.nsg13_lv_nmos[vds] @n.xgs.xmin_p.nsg13_lv_nmos[vdss] @n.xgs.xmin_n.nsg13_lv_nmos[vdss] @n.xrin_p.nsg13_lv_nmos[ids] @n.xrin_n.nsg13_lv_nmos[ids]

* ---- operating point at the TIA level
op
let vin_dc = v(inp)
let vout_cm = (v(outp)+v(outn))/2
let i_in_ma = 1e3*(@n.xgs.xmin_p.nsg13_lv_nmos[ids]+@n.xgs.xmin_n.nsg13_lv_nmos[ids])/2
let i_ml_ma = 1e3*abs(@n.xgs.xml_p.nsg13_lv_pmos[ids]+@n.xgs.xml_n.nsg13_lv_pmos[ids])/2
let i_bleed_ma = 1e3*abs(@n.xgs.xmb_p.nsg13_lv_pmos[ids]+@n.xgs.xmb_n.nsg13_lv_pmos[ids])/2
let sat_p = @n.xgs.xmin_p.nsg13_lv_nmos[vds]-@n.xgs.xmin_p.nsg13_lv_nmos[vdss]
let sat_n = @n.xgs.xmin_n.nsg13_lv_nmos[vds]-@n.xgs.xmin_n.nsg13_lv_nmos[vdss]
let sat_margin_mv = 1e3*sat_p
if sat_n < sat_p
  let sat_margin_mv = 1e3*sat_n
end
let vtune_v = v(vtune)
set ibp = "$&@n.xgs.xmb_p.nsg13_lv_pmos[ids]"
set ibn = "$&@n.xgs.xmb_n.nsg13_lv_pmos[ids]"
echo vin_dc = $&vin_dc
echo vout_cm = $&vout_cm
echo vtune = $&vtune_v
echo i_in_ma = $&i_in_ma
echo i_ml_ma = $&i_ml_ma
echo i_bleed_ma = $&i_bleed_ma
echo sat_margin_mv = $&sat_margin_mv
let g_tri = @n.xgs.xmt_n0.nsg13_lv_pmos[gds]+@n.xgs.xmt_n1.nsg13_lv_pmos[gds]
let r_ai_ohm = 1/(g_tri + 1/@n.xgs.xrb_n.nr1[r_ac])
echo r_ai_ohm = $&r_ai_ohm

* ---- differential AC: stage alone (over inp-inn) and channel with the TIA stand-in (over the source)
ac dec 50 1e6 20e9
let zd = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac a1 find zd at=1e6
let zn = zd/a1
meas ac pk max zn
meas ac bw when zn=0.70710678 fall=last
let zc = abs(v(outp)-v(outn))
meas ac c1 find zc at=1e6
let zcn = zc/c1
meas ac pkc max zcn
meas ac bwc when zcn=0.70710678 fall=last
let gain_db = db(a1)
let peaking_db = db(pk)
let peaking_ch_db = db(pkc)
if peaking_ch_db < 0
  let peaking_ch_db = 0
end
let bw_mhz = bw/1e6
let bw_ch_mhz = bwc/1e6
echo gain_db = $&gain_db
echo bw_mhz = $&bw_mhz
echo peaking_db = $&peaking_db
echo bw_ch_mhz = $&bw_ch_mhz
echo peaking_ch_db = $&peaking_ch_db
set bw_main = "$&bw_mhz"
set bw_ch_main = "$&bw_ch_mhz"

* ---- CM loop: inputs +/-50 mV
foreach d 0.05 -0.05
  alterparam vofs = $d
  reset
  op
  let vcm_d = (v(outp)+v(outn))/2
  let iml_d = 1e3*abs(@n.xgs.xml_p.nsg13_lv_pmos[ids]+@n.xgs.xml_n.nsg13_lv_pmos[ids])/2
  let iin_d = 1e3*(@n.xgs.xmin_p.nsg13_lv_nmos[ids]+@n.xgs.xmin_n.nsg13_lv_nmos[ids])/2
  echo input $d V: vout_cm = $&vcm_d i_in_ma = $&iin_d i_ml_ma = $&iml_d vb_bleed = $&v(vb_bleed)
end
alterparam vofs = 0

* ---- R11 reference: bleed currents frozen as ideal sources, rppd matched to |A(1 MHz)| by iteration
alterparam ibl_p = $ibp
alterparam ibl_n = $ibn
set rlv = 4.6
set k = 0
while $k < 5
  alterparam rl = $rlv
  reset
  ac lin 1 1e6 1e6
  let am = abs(v(outp)-v(outn))
  let ar = abs(v(outp_r)-v(outn_r))
  let err_db = db(ar/am)
  let rnext = $rlv*(am/ar)^1.2
  set err = "$&err_db"
  set rlv = "$&rnext"
  let kn = $k + 1
  set k = "$&kn"
end
alterparam rl = $rlv
reset
op
let vout_cm_ref = (v(outp_r)+v(outn_r))/2
let i_in_ref_ma = 1e3*(@n.xrin_p.nsg13_lv_nmos[ids]+@n.xrin_n.nsg13_lv_nmos[ids])/2
echo vout_cm_ref = $&vout_cm_ref
echo i_in_ref_ma = $&i_in_ref_ma
let r_ref_ohm = @n.xrl_n.nr1[r_ac]
let i_bl_ref_ma = 1e3*$ibp
echo r_ref_ohm = $&r_ref_ohm
echo i_bleed_ref_ma = $&i_bl_ref_ma
ac dec 50 1e6 20e9
let zr = abs((v(outp_r)-v(outn_r))/(v(inp)-v(inn)))
let zm = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac ar1 find zr at=1e6
meas ac am1 find zm at=1e6
let match_db = db(ar1/am1)
let zrn = zr/ar1
meas ac bwr when zrn=0.70710678 fall=last
let zcr = abs(v(outp_r)-v(outn_r))
let zcrn = zcr/ar1
meas ac bwcr when zcrn=0.70710678 fall=last
let bw_ref_mhz = bwr/1e6
let bw_ch_ref_mhz = bwcr/1e6
let bw_ratio = $bw_main/bw_ref_mhz
let bw_ratio_ch = $bw_ch_main/bw_ch_ref_mhz
echo ref_gain_match_db = $&match_db
echo bw_ref_mhz = $&bw_ref_mhz
echo bw_ratio = $&bw_ratio
echo bw_ch_ref_mhz = $&bw_ch_ref_mhz
echo bw_ratio_ch = $&bw_ratio_ch

* ---- supply ripple: 1 V AC on vdd, 4 mV input mismatch
alterparam acd = 0
alterparam acs = 1
alterparam vdm = 4e-3
reset
ac lin 1 100e6 100e6
let psrr_db = db(abs(v(outp)-v(outn)))
let cm_ripple_db = db(abs(v(outp)+v(outn))/2)
echo psrr_db = $&psrr_db
echo cm_ripple_db = $&cm_ripple_db
.endc
.end
