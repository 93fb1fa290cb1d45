.subckt tia_pair pd in_r fb_m fb_r tia_m tia_r vbp_tia vdd vss
XM1M tia_m pd vss vss sg13_lv_nmos w=48u l=0.13u ng=8
.ends
.subckt gain_stage inp inn outp outn vtune vb_bleed vcm vdd vss
X0 outn gn vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u w=5u l=0.3u
X1 gn vtune outn outn sg13_lv_pmos w=6u l=0.3u
X2 outn gn vss rppd l=8u w=1u
X3 outn vcm vss rppd l=100u w=0.5u
X4 gn vdd cap_cmim w=8e-6 l=8e-6
X5 outp inn vss vss sg13_lv_nmos w=5u l=0.25u
.ends
