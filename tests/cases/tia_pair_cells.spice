* an extracted TIA pair, cut down: RF in two segments a side, dummies with both ends on vss
.subckt tia_pair pd in_r fb_m fb_r tia_m tia_r vbp_tia en vdd vss
X0 vss in_r tia_r vss sg13_lv_nmos w=6u l=0.13u
X4 net_n1_35_6_02 tia_r vss rppd l=11.5u w=1u
X11 fb_r net_n1_35_6_02 vss rppd l=11.5u w=1u
X17 vss vss vss rppd l=11.5u w=1u
X29 net_n1_35_7_84 tia_m vss rppd l=11.5u w=1u
X53 fb_m net_n1_35_7_84 vss rppd l=11.5u w=1u
X60 in_r vss cap_cmim l=11.5u w=11.5u
.ends
