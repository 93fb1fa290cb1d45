v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_dac: 5-bit binary current-steering trim DAC (31 x 0.6 uA units + a half cell)} -400 -500 0 0 0.3 0.3 {}
T {Every unit is a separate 0.3/2 PMOS at vb_dac (the bias block diode is 20 such fingers at I_ref): one mismatch draw each.} -400 -460 0 0 0.2 0.2 {}
T {Each bit group feeds one PMOS pair that steers its current to idac_r (bit=1) or idac_m (bit=0): total current is constant.} -400 -430 0 0 0.2 0.2 {}
T {Switch gates swing 0/vdd from the code pin and its local inverter. Each switch pair sits in its own n-well tied to} -400 -400 0 0 0.2 0.2 {}
T {its source node n_k (no body effect): n_k stays one V_SG above 0 V and the units keep V_SD > V_DSAT at ss_cold.} -400 -370 0 0 0.2 0.2 {}
C {ipin.sym} -400 -330 0 0 {name=p1 lab=code4}
C {ipin.sym} -400 -300 0 0 {name=p2 lab=code3}
C {ipin.sym} -400 -270 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -210 0 0 {name=p5 lab=code0}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=half}
C {ipin.sym} -400 -150 0 0 {name=p7 lab=vb_dac}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=idac_m}
C {iopin.sym} -400 -90 0 0 {name=p9 lab=idac_r}
C {iopin.sym} -400 -60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -30 0 0 {name=p11 lab=vss}
T {bit 4: 16 unit(s), steered by code4} -400 -60 0 0 0.2 0.2 {}
C {pmos_lv.sym} -350 0 0 0 {name=MPI4 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -330 -30 0 1 {name=l1 lab=code4_b}
C {lab_pin.sym} -370 0 0 0 {name=l2 lab=code4}
C {lab_pin.sym} -330 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -330 0 0 1 {name=l4 lab=vdd}
T {MPI4: 1/0.13, complement for the idac_r switch; min size, drives one switch gate} -290 -20 0 0 0.15 0.15 {}
C {nmos_lv.sym} -350 120 0 0 {name=MNI4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -330 90 0 1 {name=l5 lab=code4_b}
C {lab_pin.sym} -370 120 0 0 {name=l6 lab=code4}
C {lab_pin.sym} -330 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -330 120 0 1 {name=l8 lab=vss}
C {pmos_lv.sym} -150 0 0 0 {name=MSM4 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -130 -30 0 1 {name=l9 lab=idac_m}
C {lab_pin.sym} -170 0 0 0 {name=l10 lab=code4}
C {lab_pin.sym} -130 30 0 1 {name=l11 lab=n4}
C {lab_pin.sym} -130 0 0 1 {name=l12 lab=n4}
T {MSM4: 2/0.13, to idac_m when code4=0; ~10 uA; drain-side swing small, source node sits one V_SG above 0 V gate} -90 -20 0 0 0.15 0.15 {}
C {pmos_lv.sym} -150 120 0 0 {name=MSR4 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -130 90 0 1 {name=l13 lab=idac_r}
C {lab_pin.sym} -170 120 0 0 {name=l14 lab=code4_b}
C {lab_pin.sym} -130 150 0 1 {name=l15 lab=n4}
C {lab_pin.sym} -130 120 0 1 {name=l16 lab=n4}
T {MSR4: 2/0.13, to idac_r when code4=1; equal to MSM4} -90 100 0 0 0.15 0.15 {}
C {pmos_lv.sym} 450 0 0 0 {name=MU4_0 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 -30 0 1 {name=l17 lab=n4}
C {lab_pin.sym} 430 0 0 0 {name=l18 lab=vb_dac}
C {lab_pin.sym} 470 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 470 0 0 1 {name=l20 lab=vdd}
T {MU4_0: 0.3/2 unit, ~0.6 uA at V_ov ~0.3 V: low gm for low noise, short enough that its induced gate noise stays small; sigma dI/I ~2 %} 510 -20 0 0 0.15 0.15 {}
C {pmos_lv.sym} 630 0 0 0 {name=MU4_1 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 650 -30 0 1 {name=l21 lab=n4}
C {lab_pin.sym} 610 0 0 0 {name=l22 lab=vb_dac}
C {lab_pin.sym} 650 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 650 0 0 1 {name=l24 lab=vdd}
C {pmos_lv.sym} 810 0 0 0 {name=MU4_2 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 830 -30 0 1 {name=l25 lab=n4}
C {lab_pin.sym} 790 0 0 0 {name=l26 lab=vb_dac}
C {lab_pin.sym} 830 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 830 0 0 1 {name=l28 lab=vdd}
C {pmos_lv.sym} 990 0 0 0 {name=MU4_3 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1010 -30 0 1 {name=l29 lab=n4}
C {lab_pin.sym} 970 0 0 0 {name=l30 lab=vb_dac}
C {lab_pin.sym} 1010 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1010 0 0 1 {name=l32 lab=vdd}
C {pmos_lv.sym} 1170 0 0 0 {name=MU4_4 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1190 -30 0 1 {name=l33 lab=n4}
C {lab_pin.sym} 1150 0 0 0 {name=l34 lab=vb_dac}
C {lab_pin.sym} 1190 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1190 0 0 1 {name=l36 lab=vdd}
C {pmos_lv.sym} 1350 0 0 0 {name=MU4_5 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1370 -30 0 1 {name=l37 lab=n4}
C {lab_pin.sym} 1330 0 0 0 {name=l38 lab=vb_dac}
C {lab_pin.sym} 1370 30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1370 0 0 1 {name=l40 lab=vdd}
C {pmos_lv.sym} 1530 0 0 0 {name=MU4_6 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1550 -30 0 1 {name=l41 lab=n4}
C {lab_pin.sym} 1510 0 0 0 {name=l42 lab=vb_dac}
C {lab_pin.sym} 1550 30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1550 0 0 1 {name=l44 lab=vdd}
C {pmos_lv.sym} 1710 0 0 0 {name=MU4_7 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1730 -30 0 1 {name=l45 lab=n4}
C {lab_pin.sym} 1690 0 0 0 {name=l46 lab=vb_dac}
C {lab_pin.sym} 1730 30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1730 0 0 1 {name=l48 lab=vdd}
C {pmos_lv.sym} 450 120 0 0 {name=MU4_8 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 90 0 1 {name=l49 lab=n4}
C {lab_pin.sym} 430 120 0 0 {name=l50 lab=vb_dac}
C {lab_pin.sym} 470 150 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 470 120 0 1 {name=l52 lab=vdd}
C {pmos_lv.sym} 630 120 0 0 {name=MU4_9 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 650 90 0 1 {name=l53 lab=n4}
C {lab_pin.sym} 610 120 0 0 {name=l54 lab=vb_dac}
C {lab_pin.sym} 650 150 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 650 120 0 1 {name=l56 lab=vdd}
C {pmos_lv.sym} 810 120 0 0 {name=MU4_10 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 830 90 0 1 {name=l57 lab=n4}
C {lab_pin.sym} 790 120 0 0 {name=l58 lab=vb_dac}
C {lab_pin.sym} 830 150 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 830 120 0 1 {name=l60 lab=vdd}
C {pmos_lv.sym} 990 120 0 0 {name=MU4_11 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1010 90 0 1 {name=l61 lab=n4}
C {lab_pin.sym} 970 120 0 0 {name=l62 lab=vb_dac}
C {lab_pin.sym} 1010 150 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1010 120 0 1 {name=l64 lab=vdd}
C {pmos_lv.sym} 1170 120 0 0 {name=MU4_12 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1190 90 0 1 {name=l65 lab=n4}
C {lab_pin.sym} 1150 120 0 0 {name=l66 lab=vb_dac}
C {lab_pin.sym} 1190 150 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1190 120 0 1 {name=l68 lab=vdd}
C {pmos_lv.sym} 1350 120 0 0 {name=MU4_13 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1370 90 0 1 {name=l69 lab=n4}
C {lab_pin.sym} 1330 120 0 0 {name=l70 lab=vb_dac}
C {lab_pin.sym} 1370 150 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1370 120 0 1 {name=l72 lab=vdd}
C {pmos_lv.sym} 1530 120 0 0 {name=MU4_14 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1550 90 0 1 {name=l73 lab=n4}
C {lab_pin.sym} 1510 120 0 0 {name=l74 lab=vb_dac}
C {lab_pin.sym} 1550 150 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1550 120 0 1 {name=l76 lab=vdd}
C {pmos_lv.sym} 1710 120 0 0 {name=MU4_15 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1730 90 0 1 {name=l77 lab=n4}
C {lab_pin.sym} 1690 120 0 0 {name=l78 lab=vb_dac}
C {lab_pin.sym} 1730 150 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1730 120 0 1 {name=l80 lab=vdd}
T {bit 3: 8 unit(s), steered by code3} -400 340 0 0 0.2 0.2 {}
C {pmos_lv.sym} -350 400 0 0 {name=MPI3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -330 370 0 1 {name=l81 lab=code3_b}
C {lab_pin.sym} -370 400 0 0 {name=l82 lab=code3}
C {lab_pin.sym} -330 430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -330 400 0 1 {name=l84 lab=vdd}
T {MPI3: 1/0.13, complement for the idac_r switch; min size, drives one switch gate} -290 380 0 0 0.15 0.15 {}
C {nmos_lv.sym} -350 520 0 0 {name=MNI3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -330 490 0 1 {name=l85 lab=code3_b}
C {lab_pin.sym} -370 520 0 0 {name=l86 lab=code3}
C {lab_pin.sym} -330 550 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -330 520 0 1 {name=l88 lab=vss}
C {pmos_lv.sym} -150 400 0 0 {name=MSM3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -130 370 0 1 {name=l89 lab=idac_m}
C {lab_pin.sym} -170 400 0 0 {name=l90 lab=code3}
C {lab_pin.sym} -130 430 0 1 {name=l91 lab=n3}
C {lab_pin.sym} -130 400 0 1 {name=l92 lab=n3}
T {MSM3: 1/0.13, to idac_m when code3=0; ~5 uA} -90 380 0 0 0.15 0.15 {}
C {pmos_lv.sym} -150 520 0 0 {name=MSR3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -130 490 0 1 {name=l93 lab=idac_r}
C {lab_pin.sym} -170 520 0 0 {name=l94 lab=code3_b}
C {lab_pin.sym} -130 550 0 1 {name=l95 lab=n3}
C {lab_pin.sym} -130 520 0 1 {name=l96 lab=n3}
T {MSR3: 1/0.13, to idac_r when code3=1; equal to MSM3} -90 500 0 0 0.15 0.15 {}
C {pmos_lv.sym} 450 400 0 0 {name=MU3_0 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 370 0 1 {name=l97 lab=n3}
C {lab_pin.sym} 430 400 0 0 {name=l98 lab=vb_dac}
C {lab_pin.sym} 470 430 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 470 400 0 1 {name=l100 lab=vdd}
T {MU3_0: 0.3/2 unit, ~0.6 uA at V_ov ~0.3 V: low gm for low noise, short enough that its induced gate noise stays small; sigma dI/I ~2 %} 510 380 0 0 0.15 0.15 {}
C {pmos_lv.sym} 630 400 0 0 {name=MU3_1 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 650 370 0 1 {name=l101 lab=n3}
C {lab_pin.sym} 610 400 0 0 {name=l102 lab=vb_dac}
C {lab_pin.sym} 650 430 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 650 400 0 1 {name=l104 lab=vdd}
C {pmos_lv.sym} 810 400 0 0 {name=MU3_2 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 830 370 0 1 {name=l105 lab=n3}
C {lab_pin.sym} 790 400 0 0 {name=l106 lab=vb_dac}
C {lab_pin.sym} 830 430 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 830 400 0 1 {name=l108 lab=vdd}
C {pmos_lv.sym} 990 400 0 0 {name=MU3_3 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1010 370 0 1 {name=l109 lab=n3}
C {lab_pin.sym} 970 400 0 0 {name=l110 lab=vb_dac}
C {lab_pin.sym} 1010 430 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1010 400 0 1 {name=l112 lab=vdd}
C {pmos_lv.sym} 1170 400 0 0 {name=MU3_4 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1190 370 0 1 {name=l113 lab=n3}
C {lab_pin.sym} 1150 400 0 0 {name=l114 lab=vb_dac}
C {lab_pin.sym} 1190 430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1190 400 0 1 {name=l116 lab=vdd}
C {pmos_lv.sym} 1350 400 0 0 {name=MU3_5 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1370 370 0 1 {name=l117 lab=n3}
C {lab_pin.sym} 1330 400 0 0 {name=l118 lab=vb_dac}
C {lab_pin.sym} 1370 430 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1370 400 0 1 {name=l120 lab=vdd}
C {pmos_lv.sym} 1530 400 0 0 {name=MU3_6 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1550 370 0 1 {name=l121 lab=n3}
C {lab_pin.sym} 1510 400 0 0 {name=l122 lab=vb_dac}
C {lab_pin.sym} 1550 430 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1550 400 0 1 {name=l124 lab=vdd}
C {pmos_lv.sym} 1710 400 0 0 {name=MU3_7 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1730 370 0 1 {name=l125 lab=n3}
C {lab_pin.sym} 1690 400 0 0 {name=l126 lab=vb_dac}
C {lab_pin.sym} 1730 430 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1730 400 0 1 {name=l128 lab=vdd}
T {bit 2: 4 unit(s), steered by code2} -400 740 0 0 0.2 0.2 {}
C {pmos_lv.sym} -350 800 0 0 {name=MPI2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -330 770 0 1 {name=l129 lab=code2_b}
C {lab_pin.sym} -370 800 0 0 {name=l130 lab=code2}
C {lab_pin.sym} -330 830 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} -330 800 0 1 {name=l132 lab=vdd}
T {MPI2: 1/0.13, complement for the idac_r switch; min size, drives one switch gate} -290 780 0 0 0.15 0.15 {}
C {nmos_lv.sym} -350 920 0 0 {name=MNI2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -330 890 0 1 {name=l133 lab=code2_b}
C {lab_pin.sym} -370 920 0 0 {name=l134 lab=code2}
C {lab_pin.sym} -330 950 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -330 920 0 1 {name=l136 lab=vss}
C {pmos_lv.sym} -150 800 0 0 {name=MSM2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 770 0 1 {name=l137 lab=idac_m}
C {lab_pin.sym} -170 800 0 0 {name=l138 lab=code2}
C {lab_pin.sym} -130 830 0 1 {name=l139 lab=n2}
C {lab_pin.sym} -130 800 0 1 {name=l140 lab=n2}
T {MSM2: 0.5/0.13, to idac_m when code2=0; ~2.4 uA} -90 780 0 0 0.15 0.15 {}
C {pmos_lv.sym} -150 920 0 0 {name=MSR2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 890 0 1 {name=l141 lab=idac_r}
C {lab_pin.sym} -170 920 0 0 {name=l142 lab=code2_b}
C {lab_pin.sym} -130 950 0 1 {name=l143 lab=n2}
C {lab_pin.sym} -130 920 0 1 {name=l144 lab=n2}
T {MSR2: 0.5/0.13, to idac_r when code2=1; equal to MSM2} -90 900 0 0 0.15 0.15 {}
C {pmos_lv.sym} 450 800 0 0 {name=MU2_0 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 770 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 430 800 0 0 {name=l146 lab=vb_dac}
C {lab_pin.sym} 470 830 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 470 800 0 1 {name=l148 lab=vdd}
T {MU2_0: 0.3/2 unit, ~0.6 uA at V_ov ~0.3 V: low gm for low noise, short enough that its induced gate noise stays small; sigma dI/I ~2 %} 510 780 0 0 0.15 0.15 {}
C {pmos_lv.sym} 630 800 0 0 {name=MU2_1 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 650 770 0 1 {name=l149 lab=n2}
C {lab_pin.sym} 610 800 0 0 {name=l150 lab=vb_dac}
C {lab_pin.sym} 650 830 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 650 800 0 1 {name=l152 lab=vdd}
C {pmos_lv.sym} 810 800 0 0 {name=MU2_2 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 830 770 0 1 {name=l153 lab=n2}
C {lab_pin.sym} 790 800 0 0 {name=l154 lab=vb_dac}
C {lab_pin.sym} 830 830 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 830 800 0 1 {name=l156 lab=vdd}
C {pmos_lv.sym} 990 800 0 0 {name=MU2_3 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1010 770 0 1 {name=l157 lab=n2}
C {lab_pin.sym} 970 800 0 0 {name=l158 lab=vb_dac}
C {lab_pin.sym} 1010 830 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1010 800 0 1 {name=l160 lab=vdd}
T {bit 1: 2 unit(s), steered by code1} -400 1140 0 0 0.2 0.2 {}
C {pmos_lv.sym} -350 1200 0 0 {name=MPI1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -330 1170 0 1 {name=l161 lab=code1_b}
C {lab_pin.sym} -370 1200 0 0 {name=l162 lab=code1}
C {lab_pin.sym} -330 1230 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -330 1200 0 1 {name=l164 lab=vdd}
T {MPI1: 1/0.13, complement for the idac_r switch; min size, drives one switch gate} -290 1180 0 0 0.15 0.15 {}
C {nmos_lv.sym} -350 1320 0 0 {name=MNI1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -330 1290 0 1 {name=l165 lab=code1_b}
C {lab_pin.sym} -370 1320 0 0 {name=l166 lab=code1}
C {lab_pin.sym} -330 1350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} -330 1320 0 1 {name=l168 lab=vss}
C {pmos_lv.sym} -150 1200 0 0 {name=MSM1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 1170 0 1 {name=l169 lab=idac_m}
C {lab_pin.sym} -170 1200 0 0 {name=l170 lab=code1}
C {lab_pin.sym} -130 1230 0 1 {name=l171 lab=n1}
C {lab_pin.sym} -130 1200 0 1 {name=l172 lab=n1}
T {MSM1: 0.5/0.13, to idac_m when code1=0; ~1.2 uA, kept at 0.5u (min-ish, low feedthrough)} -90 1180 0 0 0.15 0.15 {}
C {pmos_lv.sym} -150 1320 0 0 {name=MSR1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 1290 0 1 {name=l173 lab=idac_r}
C {lab_pin.sym} -170 1320 0 0 {name=l174 lab=code1_b}
C {lab_pin.sym} -130 1350 0 1 {name=l175 lab=n1}
C {lab_pin.sym} -130 1320 0 1 {name=l176 lab=n1}
T {MSR1: 0.5/0.13, to idac_r when code1=1; equal to MSM1} -90 1300 0 0 0.15 0.15 {}
C {pmos_lv.sym} 450 1200 0 0 {name=MU1_0 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 1170 0 1 {name=l177 lab=n1}
C {lab_pin.sym} 430 1200 0 0 {name=l178 lab=vb_dac}
C {lab_pin.sym} 470 1230 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 470 1200 0 1 {name=l180 lab=vdd}
T {MU1_0: 0.3/2 unit, ~0.6 uA at V_ov ~0.3 V: low gm for low noise, short enough that its induced gate noise stays small; sigma dI/I ~2 %} 510 1180 0 0 0.15 0.15 {}
C {pmos_lv.sym} 630 1200 0 0 {name=MU1_1 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 650 1170 0 1 {name=l181 lab=n1}
C {lab_pin.sym} 610 1200 0 0 {name=l182 lab=vb_dac}
C {lab_pin.sym} 650 1230 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 650 1200 0 1 {name=l184 lab=vdd}
T {bit 0: 1 unit(s), steered by code0} -400 1540 0 0 0.2 0.2 {}
C {pmos_lv.sym} -350 1600 0 0 {name=MPI0 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -330 1570 0 1 {name=l185 lab=code0_b}
C {lab_pin.sym} -370 1600 0 0 {name=l186 lab=code0}
C {lab_pin.sym} -330 1630 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} -330 1600 0 1 {name=l188 lab=vdd}
T {MPI0: 1/0.13, complement for the idac_r switch; min size, drives one switch gate} -290 1580 0 0 0.15 0.15 {}
C {nmos_lv.sym} -350 1720 0 0 {name=MNI0 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -330 1690 0 1 {name=l189 lab=code0_b}
C {lab_pin.sym} -370 1720 0 0 {name=l190 lab=code0}
C {lab_pin.sym} -330 1750 0 1 {name=l191 lab=vss}
C {lab_pin.sym} -330 1720 0 1 {name=l192 lab=vss}
C {pmos_lv.sym} -150 1600 0 0 {name=MSM0 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 1570 0 1 {name=l193 lab=idac_m}
C {lab_pin.sym} -170 1600 0 0 {name=l194 lab=code0}
C {lab_pin.sym} -130 1630 0 1 {name=l195 lab=n0}
C {lab_pin.sym} -130 1600 0 1 {name=l196 lab=n0}
T {MSM0: 0.5/0.13, to idac_m when code0=0; ~0.6 uA} -90 1580 0 0 0.15 0.15 {}
C {pmos_lv.sym} -150 1720 0 0 {name=MSR0 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 1690 0 1 {name=l197 lab=idac_r}
C {lab_pin.sym} -170 1720 0 0 {name=l198 lab=code0_b}
C {lab_pin.sym} -130 1750 0 1 {name=l199 lab=n0}
C {lab_pin.sym} -130 1720 0 1 {name=l200 lab=n0}
T {MSR0: 0.5/0.13, to idac_r when code0=1; equal to MSM0} -90 1700 0 0 0.15 0.15 {}
C {pmos_lv.sym} 450 1600 0 0 {name=MU0_0 w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 1570 0 1 {name=l201 lab=n0}
C {lab_pin.sym} 430 1600 0 0 {name=l202 lab=vb_dac}
C {lab_pin.sym} 470 1630 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 470 1600 0 1 {name=l204 lab=vdd}
T {MU0_0: 0.3/2 unit, ~0.6 uA at V_ov ~0.3 V: low gm for low noise, short enough that its induced gate noise stays small; sigma dI/I ~2 %} 510 1580 0 0 0.15 0.15 {}
T {half cell: half a unit; half=1 steers it to idac_m (Vdiff down 1/2 LSB), half=0 to idac_r} -400 1940 0 0 0.2 0.2 {}
C {pmos_lv.sym} -350 2000 0 0 {name=MPIH w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -330 1970 0 1 {name=l205 lab=half_b}
C {lab_pin.sym} -370 2000 0 0 {name=l206 lab=half}
C {lab_pin.sym} -330 2030 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} -330 2000 0 1 {name=l208 lab=vdd}
T {MPIH: 1/0.13, complement of half} -290 1980 0 0 0.15 0.15 {}
C {nmos_lv.sym} -350 2120 0 0 {name=MNIH w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -330 2090 0 1 {name=l209 lab=half_b}
C {lab_pin.sym} -370 2120 0 0 {name=l210 lab=half}
C {lab_pin.sym} -330 2150 0 1 {name=l211 lab=vss}
C {lab_pin.sym} -330 2120 0 1 {name=l212 lab=vss}
C {pmos_lv.sym} -150 2000 0 0 {name=MSHM w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 1970 0 1 {name=l213 lab=idac_m}
C {lab_pin.sym} -170 2000 0 0 {name=l214 lab=half_b}
C {lab_pin.sym} -130 2030 0 1 {name=l215 lab=nh}
C {lab_pin.sym} -130 2000 0 1 {name=l216 lab=nh}
T {MSHM: 0.5/0.13, to idac_m when half=1} -90 1980 0 0 0.15 0.15 {}
C {pmos_lv.sym} -150 2120 0 0 {name=MSHR w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -130 2090 0 1 {name=l217 lab=idac_r}
C {lab_pin.sym} -170 2120 0 0 {name=l218 lab=half}
C {lab_pin.sym} -130 2150 0 1 {name=l219 lab=nh}
C {lab_pin.sym} -130 2120 0 1 {name=l220 lab=nh}
T {MSHR: 0.5/0.13, to idac_r when half=0} -90 2100 0 0 0.15 0.15 {}
C {pmos_lv.sym} 450 2000 0 0 {name=MUH w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 1970 0 1 {name=l221 lab=nh}
C {lab_pin.sym} 430 2000 0 0 {name=l222 lab=vb_dac}
C {lab_pin.sym} 470 2030 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 470 2000 0 1 {name=l224 lab=vdd}
T {MUH: 0.3/4, a unit at twice the length: half a unit's current} 510 1980 0 0 0.15 0.15 {}
