bias block bench: vtune servo, AI resistance, M_L current hold, CM loop bandwidth, bias current
* Inputs: ideal DC at the TIA output level. The level is that of a diode-connected copy of the input
* device at 0.87 mA (0.60 V at tt), so it tracks the NMOS V_GS over corners like the TIA's output.
* acc drives both inputs in phase: the output CM response shows the CM loop's unity-gain frequency.
.param vofs=0 vdm=0 acd=0 acs=0 acc=0

vdd vdd 0 dc {vdd} ac {acs}
iib vdd ib dc {ibias}
itia vdd vt dc 0.87m
xdt vt vt 0 0 sg13_lv_nmos w=20u l=0.25u ng=4
vinp ap vt dc {vofs+vdm/2} ac {acc}
vinn an vt dc {vofs-vdm/2} ac {acc}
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
* the bias block's supply current is measured through vmb
vmb vdd vddb dc 0
.csparam ibias_cs={ibias}
xb ib vcm vbp_tia vtune vtune vb_bleed vb_dac vddb 0 bias
clp outp 0 {cload}
cln outn 0 {cload}
* stand-in loads for the other blocks' bias lines: a TIA load copy (W=60u at 1.5 mA) and one DAC unit
xtl tl vbp_tia vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
vtl tl 0 0.6
xdu du vb_dac vdd vdd sg13_lv_pmos w=1u l=4u ng=1
vdu du 0 0.6

.control
set num_threads=1
option reltol=1e-4
save all @n.xgs.xmt_n0.nsg13_lv_pmos[gds] @n.xgs.xmt_n1.nsg13_lv_pmos[gds] @n.xgs.xml_n.nsg13_lv_pmos[ids] @n.xgs.xml_p.nsg13_lv_pmos[ids] @n.xgs.xrb_n.nr1[r_ac] @n.xb.xrref.nr1[r_ac] @n.xb.xmrep.nsg13_lv_pmos[ids] @n.xb.xptia.nsg13_lv_pmos[ids] @n.xb.xpdac0.nsg13_lv_pmos[ids] @n.xgs.xmt_n0.nsg13_lv_pmos[vds]

op
* vtune servo: the AI gate resistance of one side, small-signal at the operating point (V_DS = 0 on
* the triodes): r_triode = 1/(sum of the triode branches' g_ds), r_ai = r_triode || RB (r_ac of the
* rppd model at its bias); the servo's target for r_triode is RREF/2 (RREF is one branch's share).
let g_tri = @n.xgs.xmt_n0.nsg13_lv_pmos[gds]+@n.xgs.xmt_n1.nsg13_lv_pmos[gds]
let r_triode = 1/g_tri
let r_ai = 1/(g_tri + 1/@n.xgs.xrb_n.nr1[r_ac])
let r_triode_target = @n.xb.xrref.nr1[r_ac]/2
let r_triode_ratio = r_triode/r_triode_target
let r_ai_target = 1/(1/r_triode_target + 1/@n.xgs.xrb_n.nr1[r_ac])
let r_ai_ratio = r_ai/r_ai_target
let servo_err_mv = 1e3*(v(xb.dt)-v(xb.de))
* M_L current: design target 7 uA/um x 50 um = 0.35 mA; the bias block's own target is MREP's
* density (its current / 5 um) times 50 um.
let i_ml = abs(@n.xgs.xml_n.nsg13_lv_pmos[ids]+@n.xgs.xml_p.nsg13_lv_pmos[ids])/2
let iml_ratio = i_ml/0.35e-3
let iml_rep_ratio = i_ml/(abs(@n.xb.xmrep.nsg13_lv_pmos[ids])*50/5)
let vcm_err_mv = 1e3*(v(vcm)-v(xb.vrep))
* bias supply current: through its vdd pin, plus the 50 uA bench current it sinks
let i_bias_ma = 1e3*(i(vmb) + ibias_cs)
let i_vbp_tia_ua = 1e6*abs(@n.xb.xptia.nsg13_lv_pmos[ids])
let i_dac_unit_ua = 1e6*abs(@n.xb.xpdac0.nsg13_lv_pmos[ids])
echo vtune = $&v(vtune)
echo r_triode = $&r_triode
echo r_ai = $&r_ai
echo r_triode_ratio = $&r_triode_ratio
echo r_ai_target = $&r_ai_target
echo r_ai_ratio = $&r_ai_ratio
echo servo_err_mv = $&servo_err_mv
echo iml_ratio = $&iml_ratio
echo iml_rep_ratio = $&iml_rep_ratio
echo vcm_err_mv = $&vcm_err_mv
echo vb_bleed = $&v(vb_bleed)
echo i_bias_ma = $&i_bias_ma
echo i_vbp_tia_ua = $&i_vbp_tia_ua
echo i_dac_unit_ua = $&i_dac_unit_ua

* CM loop: output CM over input CM; the loop holds it near zero below its unity gain and lets the
* stage's CM gain through above it. cm_loop_khz: where it reaches 0.707 of its 10 MHz value.
alterparam acc = 1
reset
ac dec 20 10 100e6
let gcm = abs((v(outp)+v(outn))/2)
meas ac g10m find gcm at=10e6
let gcmn = gcm/g10m
meas ac fu when gcmn=0.70710678 rise=1
let cm_loop_khz = fu/1e3
echo cm_loop_khz = $&cm_loop_khz
.endc
.end
