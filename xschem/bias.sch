v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors from the 50 uA bench current; vbp_tia; the DAC reference on vb_dac; the CM loop on vb_bleed (R2); the vtune servo (R1, R17).} -200 -560 0 0 0.25 0.25 {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=ibias}
C {ipin.sym} -200 -410 0 0 {name=p2 lab=vcm}
C {opin.sym} -200 -380 0 0 {name=p3 lab=vbp_tia}
C {opin.sym} -200 -350 0 0 {name=p4 lab=vtune}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vtune_fb}
C {opin.sym} -200 -290 0 0 {name=p6 lab=vb_bleed}
C {opin.sym} -200 -260 0 0 {name=p7 lab=vb_dac}
C {ipin.sym} -200 1870 0 0 {name=p10 lab=en}
C {iopin.sym} -200 -230 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=vss}
C {nmos_lv.sym} 0 0 0 0 {name=N0 w=10u l=1u ng=5 m=1 as=2.2p ad=2.2p ps=14.2u pd=14.2u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {N0: 10/1 ng=5: diode for the 50 uA bench current} 60 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CI model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 0 180 0 1 {name=l6 lab=vss}
T {CI: cap_cmim 20x20 um, 0.6 pF: NMOS gate line decoupled to its source rail} 60 140 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 300 0 0 {name=N1 w=10.5u l=1u ng=5 m=1 as=2.31p ad=2.31p ps=14.8u pd=14.8u}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=vbp_tia}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=vss}
T {N1: 10.5/1 ng=5: 50 uA into the vbp_tia diode (+5 % W for its lower V_DS)} 60 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 450 0 0 {name=PTIA w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 420 0 1 {name=l11 lab=vbp_tia}
C {lab_pin.sym} -20 450 0 0 {name=l12 lab=vbp_tia}
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l14 lab=vdd}
T {PTIA: 2/0.5: one diode at 50 uA; the TIA loads are W-scaled copies} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CTIA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l16 lab=vbp_tia}
T {CTIA: cap_cmim 20x20 um, 0.6 pF decoupling to vdd} 60 590 0 0 0.15 0.15 {}
T {DAC reference: I_ref = V_GS(M1)/RC + dV_GS(M3,M4)/RP, both rppd like the TIA feedback resistors, so I_u x RF is free of the sheet resistance; the CTAT V_GS and the PTAT dV_GS are weighted to cancel the stage gain drift over temperature.} 0 -100 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 750 0 0 {name=NS1 w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 720 0 1 {name=l17 lab=p1}
C {lab_pin.sym} -20 750 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 780 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l20 lab=vss}
T {NS1: 1/1: 5 uA for the reference legs} 60 740 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 900 0 0 {name=PS1 w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 870 0 1 {name=l21 lab=p1}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 20 930 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l24 lab=vdd}
T {PS1: 2/2: diode of the reference legs} 60 890 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 1050 0 0 {name=PS2 w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1020 0 1 {name=l25 lab=d1}
C {lab_pin.sym} -20 1050 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 20 1080 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l28 lab=vdd}
T {PS2: 2/2: 5 uA into M1} 60 1040 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 1200 0 0 {name=PS3 w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l29 lab=g3}
C {lab_pin.sym} -20 1200 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 20 1230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l32 lab=vdd}
T {PS3: 2/2: 5 uA into M3} 60 1190 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 1350 0 0 {name=M1 w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1320 0 1 {name=l33 lab=d1}
C {lab_pin.sym} -20 1350 0 0 {name=l34 lab=xc}
C {lab_pin.sym} 20 1380 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=l36 lab=vss}
T {M1: 2/2: its V_GS at 5 uA (near its zero-TC point) sets xc through M2} 60 1340 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 1500 0 0 {name=M2 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1470 0 1 {name=l37 lab=ir}
C {lab_pin.sym} -20 1500 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 20 1530 0 1 {name=l39 lab=xc}
C {lab_pin.sym} 20 1500 0 1 {name=l40 lab=vss}
T {M2: 4/1: follower that holds xc at V_GS(M1); passes V_GS/RC to ir} 60 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1650 0 0 {name=RC w=0.5e-6 l=74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1620 0 1 {name=l41 lab=xc}
C {lab_pin.sym} 0 1680 0 1 {name=l42 lab=vss}
T {RC: rppd 0.5/74 um, 38 kOhm: V_GS(M1)/RC} 60 1640 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 1800 0 0 {name=M3 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1770 0 1 {name=l43 lab=g3}
C {lab_pin.sym} -20 1800 0 0 {name=l44 lab=g3}
C {lab_pin.sym} 20 1830 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l46 lab=vss}
T {M3: 4/1: weak inversion diode at 5 uA} 60 1790 0 0 0.15 0.15 {}
C {nmos_lv.sym} 700 0 0 0 {name=M4 w=32u l=1u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 720 -30 0 1 {name=l47 lab=ir}
C {lab_pin.sym} 680 0 0 0 {name=l48 lab=g3}
C {lab_pin.sym} 720 30 0 1 {name=l49 lab=yp}
C {lab_pin.sym} 720 0 0 1 {name=l50 lab=vss}
T {M4: 32/1 ng=8: 8 x M3; (V_GS3 - V_GS4)/RP is PTAT ~5 uA} 760 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 150 0 0 {name=RP w=0.5e-6 l=186e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 120 0 1 {name=l51 lab=yp}
C {lab_pin.sym} 700 180 0 1 {name=l52 lab=vss}
T {RP: rppd 0.5/186 um, 94 kOhm; RC/RP sets the temperature balance} 760 140 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 300 0 0 {name=PR1 w=16u l=1u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 720 270 0 1 {name=l53 lab=ir}
C {lab_pin.sym} 680 300 0 0 {name=l54 lab=ir}
C {lab_pin.sym} 720 330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l56 lab=vdd}
T {PR1: 16/1 ng=2: wide diode, low V_SG, so M2 and M4 keep their V_DS at ss_cold} 760 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 450 0 0 {name=PR2 w=16u l=1u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 720 420 0 1 {name=l57 lab=nr}
C {lab_pin.sym} 680 450 0 0 {name=l58 lab=ir}
C {lab_pin.sym} 720 480 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l60 lab=vdd}
T {PR2: 16/1 ng=2: copy of PR1} 760 440 0 0 0.15 0.15 {}
C {nmos_lv.sym} 700 600 0 0 {name=NR1 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 720 570 0 1 {name=l61 lab=nr}
C {lab_pin.sym} 680 600 0 0 {name=l62 lab=nr}
C {lab_pin.sym} 720 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l64 lab=vss}
T {NR1: 4/4: diode, long for r_out} 760 590 0 0 0.15 0.15 {}
C {nmos_lv.sym} 700 750 0 0 {name=NR2 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 720 720 0 1 {name=l65 lab=vb_dac}
C {lab_pin.sym} 680 750 0 0 {name=l66 lab=nr}
C {lab_pin.sym} 720 780 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 720 750 0 1 {name=l68 lab=vss}
T {NR2: 4/4: sinks I_ref from the vb_dac diode} 760 740 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 900 0 0 {name=PDAC w=6u l=2u ng=20 m=1 as=1.23p ad=1.14p ps=14.8u pd=13.6u}
C {lab_pin.sym} 720 870 0 1 {name=l69 lab=vb_dac}
C {lab_pin.sym} 680 900 0 0 {name=l70 lab=vb_dac}
C {lab_pin.sym} 720 930 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 720 900 0 1 {name=l72 lab=vdd}
T {PDAC: 6/2 ng=20: 20 DAC unit fingers of 0.3/2 (same finger width as a unit), I_u = I_ref/20 ~0.6 uA} 760 890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1050 0 0 {name=CDAC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1020 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 700 1080 0 1 {name=l74 lab=vb_dac}
T {CDAC: cap_cmim 20x20 um, 0.6 pF decoupling to vdd} 760 1040 0 0 0.15 0.15 {}
T {CM loop (R2): MREP is M_L replica at its target density, drain on gate as M_L is, so vrep is the output CM that puts M_L at its current. MCA (gate vrep) and MCB (gate vcm) compare the two; the difference integrates on CX at x. NX (degenerated by RX) pulls the bleed diode MBD; the bleeds copy MBD 24:1.} 0 1900 0 0 0.2 0.2 {}
C {pmos_lv.sym} 700 1200 0 0 {name=MREP w=80u l=0.3u ng=8 m=1 as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 720 1170 0 1 {name=l75 lab=vrep}
C {lab_pin.sym} 680 1200 0 0 {name=l76 lab=vrep}
C {lab_pin.sym} 720 1230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 720 1200 0 1 {name=l78 lab=vdd}
T {MREP: 80/0.3 ng=8: M_L replica, eight of its 10 um fingers; M_L = 3 x MREP, at ~42 uA} 760 1190 0 0 0.15 0.15 {}
C {nmos_lv.sym} 700 1350 0 0 {name=N3 w=1.6u l=1u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 720 1320 0 1 {name=l79 lab=vrep}
C {lab_pin.sym} 680 1350 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 720 1380 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 720 1350 0 1 {name=l82 lab=vss}
T {N3: 1.6/1: the rest of MREP current, with the servo sense currents ~21 uA} 760 1340 0 0 0.15 0.15 {}
C {nmos_lv.sym} 700 1500 0 0 {name=M5 w=32u l=1u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 720 1470 0 1 {name=l83 lab=vrep}
C {lab_pin.sym} 680 1500 0 0 {name=l84 lab=g3}
C {lab_pin.sym} 720 1530 0 1 {name=l85 lab=yq}
C {lab_pin.sym} 720 1500 0 1 {name=l86 lab=vss}
T {M5: 32/1 ng=8: PTAT sink (V_GS3 - V_GS5)/RQ, about half of MREP current, so gm_L drifts less with temperature} 760 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 1650 0 0 {name=RQ w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1620 0 1 {name=l87 lab=yq}
C {lab_pin.sym} 700 1680 0 1 {name=l88 lab=vss}
T {RQ: rppd 0.5/5 um, 2.5 kOhm} 760 1640 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 1800 0 0 {name=MCA w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 720 1770 0 1 {name=l89 lab=yr}
C {lab_pin.sym} 680 1800 0 0 {name=l90 lab=vrep}
C {lab_pin.sym} 720 1830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 720 1800 0 1 {name=l92 lab=vdd}
T {MCA: 4/4: comparator in weak inversion; WL = 16 um^2 so its offset moves M_L current by < 3 %} 760 1790 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1400 0 0 0 {name=MCB w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 -30 0 1 {name=l93 lab=x}
C {lab_pin.sym} 1380 0 0 0 {name=l94 lab=vcm}
C {lab_pin.sym} 1420 30 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l96 lab=vdd}
T {MCB: 4/4: match of MCA} 1460 -10 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 150 0 0 {name=ND w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 120 0 1 {name=l97 lab=yr}
C {lab_pin.sym} 1380 150 0 0 {name=l98 lab=yr}
C {lab_pin.sym} 1420 180 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l100 lab=vss}
T {ND: 4/16: mirror diode, long so the V_DS difference to NM costs < 2 mV of offset, and large for matching} 1460 140 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 300 0 0 {name=NM w=4u l=16u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 270 0 1 {name=l101 lab=x}
C {lab_pin.sym} 1380 300 0 0 {name=l102 lab=yr}
C {lab_pin.sym} 1420 330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l104 lab=vss}
T {NM: 4/16: match of ND} 1460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 450 0 0 {name=CX1 model=cap_cmim w=75e-6 l=54e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1400 420 0 1 {name=l105 lab=x}
C {lab_pin.sym} 1400 480 0 1 {name=l106 lab=vss}
T {CX1: cap_cmim 2 x 75x54 um, 12 pF (one MIM is at most 5625 um2; the layout draws the same area as three plates in its columns): CM loop integrator; loop UGF 24-110 kHz at 90 deg, and x slews from vss to its level in the wake row's time (failure F25)} 1460 440 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 750 0 0 {name=NX w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1420 720 0 1 {name=l109 lab=vb_bleed}
C {lab_pin.sym} 1380 750 0 0 {name=l110 lab=x}
C {lab_pin.sym} 1420 780 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1420 750 0 1 {name=l112 lab=vss}
T {NX: 8/1 ng=2: loop transconductor in weak inversion, pulls the bleed diode; its gate sits near the mirror diode voltage, so the comparator sees little V_DS difference} 1460 740 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 900 0 0 {name=N7 w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 870 0 1 {name=l113 lab=vb_bleed}
C {lab_pin.sym} 1380 900 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 1420 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l116 lab=vss}
T {N7: 0.5/1: 2.5 uA floor in the bleed diode} 1460 890 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1400 1050 0 0 {name=MBD w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 1020 0 1 {name=l117 lab=vb_bleed}
C {lab_pin.sym} 1380 1050 0 0 {name=l118 lab=vb_bleed}
C {lab_pin.sym} 1420 1080 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1420 1050 0 1 {name=l120 lab=vdd}
T {MBD: 1/0.5: bleed diode, 1/24 of a bleed} 1460 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1400 1230 0 1 {name=l122 lab=vb_bleed}
T {CB: cap_cmim 30x30 um, 1.35 pF decoupling to vdd} 1460 1190 0 0 0.15 0.15 {}
T {vtune servo (R1, R17): MT, one triode branch with its source and bulk at vrep and its gate at vtune_fb, and RREF carry equal sense currents; the two-stage OTA (PA/PB, NA/NB, N2S/P2S) drives vtune until both drops match, so a branch equals RREF and the six in parallel with RB give R_g. The first stage sees equal V_DS on NA and NB (N2S is 2 x NA at 2 x its current), so the servo has no systematic offset.} 0 2000 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1400 1350 0 0 {name=MT w=36u l=0.3u ng=6 m=1 as=8.64p ad=6.84p ps=50.88u pd=38.28u}
C {lab_pin.sym} 1420 1320 0 1 {name=l123 lab=dt}
C {lab_pin.sym} 1380 1350 0 0 {name=l124 lab=vtune_fb}
C {lab_pin.sym} 1420 1380 0 1 {name=l125 lab=vrep}
C {lab_pin.sym} 1420 1350 0 1 {name=l126 lab=vrep}
T {MT: 36/0.3 ng=6: three triode branches in one, so its mismatch to the twelve real ones averages down} 1460 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 1500 0 0 {name=RREF w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1470 0 1 {name=l127 lab=vrep}
C {lab_pin.sym} 1400 1530 0 1 {name=l128 lab=de}
T {RREF: rppd 0.5/5.6 um, 2.8 kOhm: the target of three branches; six in parallel with RB set R_g} 1460 1490 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 1650 0 0 {name=N4 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 1620 0 1 {name=l129 lab=dt}
C {lab_pin.sym} 1380 1650 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 1420 1680 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1420 1650 0 1 {name=l132 lab=vss}
T {N4: 4/4: ~5 uA sense current through MT: ~13 mV, V_DS below U_T} 1460 1640 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 1800 0 0 {name=N5 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 1770 0 1 {name=l133 lab=de}
C {lab_pin.sym} 1380 1800 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 1420 1830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1420 1800 0 1 {name=l136 lab=vss}
T {N5: 4/4: the same current through RREF (match of N4)} 1460 1790 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2100 0 0 0 {name=PTD w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2120 -30 0 1 {name=l137 lab=vbt}
C {lab_pin.sym} 2080 0 0 0 {name=l138 lab=vbt}
C {lab_pin.sym} 2120 30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l140 lab=vdd}
T {PTD: 16/1: OTA bias diode, weak inversion so the tail needs little V_SD} 2160 -10 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2100 150 0 0 {name=N6 w=0.4u l=1u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2120 120 0 1 {name=l141 lab=vbt}
C {lab_pin.sym} 2080 150 0 0 {name=l142 lab=ibias}
C {lab_pin.sym} 2120 180 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 150 0 1 {name=l144 lab=vss}
T {N6: 0.4/1: 2 uA into PTD} 2160 140 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2100 300 0 0 {name=PT w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2120 270 0 1 {name=l145 lab=tl}
C {lab_pin.sym} 2080 300 0 0 {name=l146 lab=vbt}
C {lab_pin.sym} 2120 330 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2120 300 0 1 {name=l148 lab=vdd}
T {PT: 16/1: OTA tail, 2 uA; its V_SD is V_SG(MREP) - V_SG(PA), 0.15 V at every corner} 2160 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2100 450 0 0 {name=PA w=100u l=0.4u ng=10 m=1 as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} 2120 420 0 1 {name=l149 lab=oa}
C {lab_pin.sym} 2080 450 0 0 {name=l150 lab=de}
C {lab_pin.sym} 2120 480 0 1 {name=l151 lab=tl}
C {lab_pin.sym} 2120 450 0 1 {name=l152 lab=tl}
T {PA: 100/0.4 ng=10: input pair at 0.01 uA/um, V_SG well below MREP, and WL = 40 um^2 for sigma(offset) ~0.5 mV} 2160 440 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2100 600 0 0 {name=PB w=100u l=0.4u ng=10 m=1 as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} 2120 570 0 1 {name=l153 lab=ob}
C {lab_pin.sym} 2080 600 0 0 {name=l154 lab=dt}
C {lab_pin.sym} 2120 630 0 1 {name=l155 lab=tl}
C {lab_pin.sym} 2120 600 0 1 {name=l156 lab=tl}
T {PB: 100/0.4 ng=10: match of PA} 2160 590 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2100 750 0 0 {name=NA w=2u l=5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 720 0 1 {name=l157 lab=oa}
C {lab_pin.sym} 2080 750 0 0 {name=l158 lab=oa}
C {lab_pin.sym} 2120 780 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2120 750 0 1 {name=l160 lab=vss}
T {NA: 2/5: first-stage load diode, short so that the mirror pole sits far above the crossover} 2160 740 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2100 900 0 0 {name=NB w=2u l=5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 870 0 1 {name=l161 lab=ob}
C {lab_pin.sym} 2080 900 0 0 {name=l162 lab=oa}
C {lab_pin.sym} 2120 930 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l164 lab=vss}
T {NB: 2/5: match of NA} 2160 890 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2100 1050 0 0 {name=N2S w=4u l=5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2120 1020 0 1 {name=l165 lab=vtune}
C {lab_pin.sym} 2080 1050 0 0 {name=l166 lab=ob}
C {lab_pin.sym} 2120 1080 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 1050 0 1 {name=l168 lab=vss}
T {N2S: 4/5 ng=2: second stage, 2 x NA at 2 uA; pulls vtune to ~0.1 V} 2160 1040 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2100 1200 0 0 {name=P2S w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 2120 1170 0 1 {name=l169 lab=vtune}
C {lab_pin.sym} 2080 1200 0 0 {name=l170 lab=vbt}
C {lab_pin.sym} 2120 1230 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l172 lab=vdd}
T {P2S: 16/1: second-stage load, 2 uA} 2160 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1350 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1320 0 1 {name=l173 lab=vtune}
C {lab_pin.sym} 2100 1380 0 1 {name=l174 lab=cz}
T {CC: cap_cmim 50x50 um: Miller compensation of the servo} 2160 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=RZ w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 1 {name=l175 lab=cz}
C {lab_pin.sym} 2100 1530 0 1 {name=l176 lab=ob}
T {RZ: rppd 0.5/100 um: nulling resistor, puts the Miller zero in the left half plane} 2160 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1650 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1620 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2100 1680 0 1 {name=l178 lab=vtune}
T {CT: cap_cmim 30x30 um, 1.35 pF: holds vtune to vdd at signal frequencies} 2160 1640 0 0 0.15 0.15 {}
T {power-down (en low): every mirror off, the CM integrator and vtune at vss, the outputs parked at vdd} 2700 -80 0 0 0.2 0.2 {}
C {pmos_lv.sym} 2700 0 0 0 {name=MENP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 -30 0 1 {name=l179 lab=en_b}
C {lab_pin.sym} 2680 0 0 0 {name=l180 lab=en}
C {lab_pin.sym} 2720 30 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l182 lab=vdd}
T {MENP: 1/0.13, en_b = NOT en for the NMOS clamps, min size} 2760 -10 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2700 150 0 0 {name=MENN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2720 120 0 1 {name=l183 lab=en_b}
C {lab_pin.sym} 2680 150 0 0 {name=l184 lab=en}
C {lab_pin.sym} 2720 180 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2720 150 0 1 {name=l186 lab=vss}
T {MENN: 0.5/0.13, pull-down of en_b} 2760 140 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2700 300 0 0 {name=NOFF w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2720 270 0 1 {name=l187 lab=ibias}
C {lab_pin.sym} 2680 300 0 0 {name=l188 lab=en_b}
C {lab_pin.sym} 2720 330 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2720 300 0 1 {name=l190 lab=vss}
T {NOFF: 2/0.13, NMOS mirror gates to vss; sinks the 50 uA bench current with ~20 mV} 2760 290 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2700 450 0 0 {name=NOFX w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 420 0 1 {name=l191 lab=x}
C {lab_pin.sym} 2680 450 0 0 {name=l192 lab=en_b}
C {lab_pin.sym} 2720 480 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2720 450 0 1 {name=l194 lab=vss}
T {NOFX: 1/0.13, CM integrator to vss, so NX is off and the wake starts from a known state; its leakage is far below the loop's current} 2760 440 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2700 600 0 0 {name=NOFT w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 570 0 1 {name=l195 lab=vtune}
C {lab_pin.sym} 2680 600 0 0 {name=l196 lab=en_b}
C {lab_pin.sym} 2720 630 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 2720 600 0 1 {name=l198 lab=vss}
T {NOFT: 1/0.13, vtune to vss, near its operating point} 2760 590 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 750 0 0 {name=POF1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 720 0 1 {name=l199 lab=p1}
C {lab_pin.sym} 2680 750 0 0 {name=l200 lab=en}
C {lab_pin.sym} 2720 780 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2720 750 0 1 {name=l202 lab=vdd}
T {POF1: 1/0.13, PMOS diode gates to vdd: reference legs} 2760 740 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 900 0 0 {name=POF2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 870 0 1 {name=l203 lab=ir}
C {lab_pin.sym} 2680 900 0 0 {name=l204 lab=en}
C {lab_pin.sym} 2720 930 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2720 900 0 1 {name=l206 lab=vdd}
T {POF2: 1/0.13, reference current diode} 2760 890 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 1050 0 0 {name=POF3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 1020 0 1 {name=l207 lab=vbp_tia}
C {lab_pin.sym} 2680 1050 0 0 {name=l208 lab=en}
C {lab_pin.sym} 2720 1080 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2720 1050 0 1 {name=l210 lab=vdd}
T {POF3: 1/0.13, TIA loads off} 2760 1040 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 1200 0 0 {name=POF4 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 1170 0 1 {name=l211 lab=vb_dac}
C {lab_pin.sym} 2680 1200 0 0 {name=l212 lab=en}
C {lab_pin.sym} 2720 1230 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2720 1200 0 1 {name=l214 lab=vdd}
T {POF4: 1/0.13, DAC units off} 2760 1190 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 1350 0 0 {name=POF5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 1320 0 1 {name=l215 lab=vb_bleed}
C {lab_pin.sym} 2680 1350 0 0 {name=l216 lab=en}
C {lab_pin.sym} 2720 1380 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2720 1350 0 1 {name=l218 lab=vdd}
T {POF5: 1/0.13, bleeds off} 2760 1340 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 1500 0 0 {name=POF6 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 1470 0 1 {name=l219 lab=vbt}
C {lab_pin.sym} 2680 1500 0 0 {name=l220 lab=en}
C {lab_pin.sym} 2720 1530 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 2720 1500 0 1 {name=l222 lab=vdd}
T {POF6: 1/0.13, servo tail and second-stage load off} 2760 1490 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 1650 0 0 {name=POF7 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 1620 0 1 {name=l223 lab=vrep}
C {lab_pin.sym} 2680 1650 0 0 {name=l224 lab=en}
C {lab_pin.sym} 2720 1680 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2720 1650 0 1 {name=l226 lab=vdd}
T {POF7: 1/0.13, M_L replica at vdd, so the servo's sense legs carry nothing} 2760 1640 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2700 1800 0 0 {name=POF8 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 1770 0 1 {name=l227 lab=vcm}
C {lab_pin.sym} 2680 1800 0 0 {name=l228 lab=en}
C {lab_pin.sym} 2720 1830 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2720 1800 0 1 {name=l230 lab=vdd}
T {POF8: 1/0.13, parks outp and outn at vdd through the RS sense pair: M_L, its gate network and the bleeds then see no voltage} 2760 1790 0 0 0.15 0.15 {}
