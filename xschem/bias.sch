v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: NMOS mirrors from the 50 uA bench current (2 um fingers, L = 1 um, 5 uA/um); the vbp_tia and vb_dac references; the CM loop on vb_bleed that holds M_L at its target current (R2); the vtune servo (R1).} -200 -560 0 0 0.25 0.25 {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=ibias}
C {ipin.sym} -200 -410 0 0 {name=p2 lab=vcm}
C {opin.sym} -200 -380 0 0 {name=p3 lab=vbp_tia}
C {opin.sym} -200 -350 0 0 {name=p4 lab=vtune}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=vtune_fb}
C {opin.sym} -200 -320 0 0 {name=p5 lab=vb_bleed}
C {opin.sym} -200 -290 0 0 {name=p6 lab=vb_dac}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p8 lab=vss}
C {nmos_lv.sym} 0 0 0 0 {name=N0 w=10u l=1u ng=5 m=1 as=2.2p ad=2.2p ps=14.2u pd=14.2u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {N0: 10/1 ng=5. diode for the 50 uA bench current} 60 -10 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 150 0 0 {name=N1 w=10.5u l=1u ng=5 m=1 as=2.31p ad=2.31p ps=14.8u pd=14.8u}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=vbp_tia}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {N1: 10.5/1 ng=5. 50 uA into the vbp_tia diode (+5 % W for its lower V_DS)} 60 140 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 300 0 0 {name=N2 w=1.6u l=1u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vb_dac}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {N2: 1.6/1 ng=1. 8 uA into the vb_dac diode} 60 290 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 450 0 0 {name=N3 w=6u l=1u ng=3 m=1 as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=vrep}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {N3: 6/1 ng=3. 30 uA: with N4 and N5, ~33 uA in MREP} 60 440 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 600 0 0 {name=N4 w=1u l=5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=dt}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {N4: 1/5 ng=1. ~1.3 uA test current through the replica triode: ~15 mV, near its small-signal R} 60 590 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 750 0 0 {name=N5 w=1u l=5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=de}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vss}
T {N5: 1/5 ng=1. the same current through RREF (match of N4)} 60 740 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 900 0 0 {name=N7 w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=vb_bleed}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=vss}
T {N7: 0.5/1 ng=1. 2.5 uA floor in the bleed diode} 60 890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=CI model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=l29 lab=ibias}
C {lab_pin.sym} 0 1080 0 1 {name=l30 lab=vss}
T {CI: cap_cmim 20x20 um. 0.6 pF: NMOS gate line, decoupled to its source rail} 60 1040 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 0 0 0 {name=PTIA w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -30 0 1 {name=l31 lab=vbp_tia}
C {lab_pin.sym} 680 0 0 0 {name=l32 lab=vbp_tia}
C {lab_pin.sym} 720 30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l34 lab=vdd}
T {PTIA: 2/0.5 ng=1. contract: one diode 2/0.5 at 50 uA; the TIA's loads are W-scaled copies} 760 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=CTIA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 180 0 1 {name=l36 lab=vbp_tia}
T {CTIA: cap_cmim 20x20 um. 0.6 pF decoupling to vdd} 760 140 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 300 0 0 {name=PDAC0 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=vb_dac}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=vb_dac}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=vdd}
T {PDAC0: 1/4 ng=1. contract: 8 DAC unit devices, 1 uA each} 760 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1200 300 0 0 {name=PDAC1 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=vb_dac}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=vb_dac}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=vdd}
T {PDAC1: 1/4 ng=1. } 1260 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1700 300 0 0 {name=PDAC2 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 270 0 1 {name=l45 lab=vb_dac}
C {lab_pin.sym} 1680 300 0 0 {name=l46 lab=vb_dac}
C {lab_pin.sym} 1720 330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 300 0 1 {name=l48 lab=vdd}
T {PDAC2: 1/4 ng=1. } 1760 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2200 300 0 0 {name=PDAC3 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 270 0 1 {name=l49 lab=vb_dac}
C {lab_pin.sym} 2180 300 0 0 {name=l50 lab=vb_dac}
C {lab_pin.sym} 2220 330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2220 300 0 1 {name=l52 lab=vdd}
T {PDAC3: 1/4 ng=1. } 2260 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 450 0 0 {name=PDAC4 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 420 0 1 {name=l53 lab=vb_dac}
C {lab_pin.sym} 680 450 0 0 {name=l54 lab=vb_dac}
C {lab_pin.sym} 720 480 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l56 lab=vdd}
T {PDAC4: 1/4 ng=1. } 760 440 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1200 450 0 0 {name=PDAC5 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 420 0 1 {name=l57 lab=vb_dac}
C {lab_pin.sym} 1180 450 0 0 {name=l58 lab=vb_dac}
C {lab_pin.sym} 1220 480 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 450 0 1 {name=l60 lab=vdd}
T {PDAC5: 1/4 ng=1. } 1260 440 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1700 450 0 0 {name=PDAC6 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 420 0 1 {name=l61 lab=vb_dac}
C {lab_pin.sym} 1680 450 0 0 {name=l62 lab=vb_dac}
C {lab_pin.sym} 1720 480 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1720 450 0 1 {name=l64 lab=vdd}
T {PDAC6: 1/4 ng=1. } 1760 440 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2200 450 0 0 {name=PDAC7 w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 420 0 1 {name=l65 lab=vb_dac}
C {lab_pin.sym} 2180 450 0 0 {name=l66 lab=vb_dac}
C {lab_pin.sym} 2220 480 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2220 450 0 1 {name=l68 lab=vdd}
T {PDAC7: 1/4 ng=1. } 2260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CDAC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 700 630 0 1 {name=l70 lab=vb_dac}
T {CDAC: cap_cmim 20x20 um. 0.6 pF decoupling to vdd} 760 590 0 0 0.15 0.15 {}
T {CM loop (R2). MREP (below) is M_L's replica at the target density, drain on gate as M_L's is, so vrep is the output CM that puts M_L at its target current. MCA (gate vcm) and MCB (gate vrep), long-L and sharing one V_SD through the ND:NM mirror, compare the two without DIBL error; the difference integrates on CX at x. PX (degenerated by RX) feeds NQ:NR, which pull the bleed diode MBD; the bleeds copy MBD 40:1. Unity gain ~ gm_MC x (40/(RX+1/gm_PX))/gm_L /(2 pi CX) < 100 kHz.} 700 720 0 0 0.2 0.2 {}
C {pmos_lv.sym} 700 900 0 0 {name=MCA w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 870 0 1 {name=l71 lab=yr}
C {lab_pin.sym} 680 900 0 0 {name=l72 lab=vcm}
C {lab_pin.sym} 720 930 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 720 900 0 1 {name=l74 lab=vdd}
T {MCA: 1/2 ng=1. comparator, ~0.5 uA (V_SG = that of M_L); L=2 for low DIBL and gain} 760 890 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 1050 0 0 {name=MCB w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 1020 0 1 {name=l75 lab=x}
C {lab_pin.sym} 680 1050 0 0 {name=l76 lab=vrep}
C {lab_pin.sym} 720 1080 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 720 1050 0 1 {name=l78 lab=vdd}
T {MCB: 1/2 ng=1. match of MCA} 760 1040 0 0 0.15 0.15 {}
C {nmos_lv.sym} 700 1200 0 0 {name=ND w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 1170 0 1 {name=l79 lab=yr}
C {lab_pin.sym} 680 1200 0 0 {name=l80 lab=yr}
C {lab_pin.sym} 720 1230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l82 lab=vss}
T {ND: 0.5/4 ng=1. mirror diode, long for matching} 760 1190 0 0 0.15 0.15 {}
C {nmos_lv.sym} 700 1350 0 0 {name=NM w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 1320 0 1 {name=l83 lab=x}
C {lab_pin.sym} 680 1350 0 0 {name=l84 lab=yr}
C {lab_pin.sym} 720 1380 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 720 1350 0 1 {name=l86 lab=vss}
T {NM: 0.5/4 ng=1. match of ND} 760 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1500 0 0 {name=CX1 model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=l87 lab=x}
C {lab_pin.sym} 700 1530 0 1 {name=l88 lab=vss}
T {CX1: cap_cmim 90x90 um. 12 pF: CM loop integrator} 760 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1650 0 0 {name=CX2 model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1620 0 1 {name=l89 lab=x}
C {lab_pin.sym} 700 1680 0 1 {name=l90 lab=vss}
T {CX2: cap_cmim 90x90 um. 12 pF: CM loop integrator} 760 1640 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1300 900 0 0 {name=PX w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1320 870 0 1 {name=l91 lab=q}
C {lab_pin.sym} 1280 900 0 0 {name=l92 lab=x}
C {lab_pin.sym} 1320 930 0 1 {name=l93 lab=sx}
C {lab_pin.sym} 1320 900 0 1 {name=l94 lab=vdd}
T {PX: 4/1 ng=1. loop transconductor, 2-25 uA} 1360 890 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 1050 0 0 {name=RX w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1020 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1300 1080 0 1 {name=l96 lab=sx}
T {RX: rppd 0.5/9.6 um. 5 kOhm degeneration: 40/RX sets the bleed current per volt at x} 1360 1040 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1300 1200 0 0 {name=NQ w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1320 1170 0 1 {name=l97 lab=q}
C {lab_pin.sym} 1280 1200 0 0 {name=l98 lab=q}
C {lab_pin.sym} 1320 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l100 lab=vss}
T {NQ: 2/1 ng=1. mirror diode} 1360 1190 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1300 1350 0 0 {name=NR w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1320 1320 0 1 {name=l101 lab=vb_bleed}
C {lab_pin.sym} 1280 1350 0 0 {name=l102 lab=q}
C {lab_pin.sym} 1320 1380 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1320 1350 0 1 {name=l104 lab=vss}
T {NR: 2/1 ng=1. pulls the bleed diode} 1360 1340 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1300 1500 0 0 {name=MBD w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 1470 0 1 {name=l105 lab=vb_bleed}
C {lab_pin.sym} 1280 1500 0 0 {name=l106 lab=vb_bleed}
C {lab_pin.sym} 1320 1530 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1320 1500 0 1 {name=l108 lab=vdd}
T {MBD: 1/0.5 ng=1. bleed diode, 1/40 of a 40/0.5 bleed} 1360 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1650 0 0 {name=CB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1620 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1300 1680 0 1 {name=l110 lab=vb_bleed}
T {CB: cap_cmim 30x30 um. 1.35 pF decoupling to vdd} 1360 1640 0 0 0.15 0.15 {}
T {vtune servo (R1). MREP: M_L replica at the target density (~33 uA in one 5/0.13 finger) gives the output CM level vrep. MT, a copy of one triode branch (source and bulk at vrep, gate vtune), and RREF carry ~1.3 uA each; the OTA (PA/PB, NA/NB) drives vtune until both drops match, so each branch is 13.4 kOhm and a side's R_AI = (2 branches) || RB = 1.6 kOhm. Where the triode cannot get there (ss_cold: off at the 0.45 V CM) MT's drop grows, the OTA rails and vtune rests at 0 V; RB bounds R_AI.} 2000 720 0 0 0.2 0.2 {}
C {pmos_lv.sym} 2000 900 0 0 {name=MREP w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2020 870 0 1 {name=l111 lab=vrep}
C {lab_pin.sym} 1980 900 0 0 {name=l112 lab=vrep}
C {lab_pin.sym} 2020 930 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l114 lab=vdd}
T {MREP: 5/0.13 ng=1. M_L replica: one 5 um finger of M_L at ~33 uA, ~7 uA/um} 2060 890 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2000 1050 0 0 {name=MT w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2020 1020 0 1 {name=l115 lab=dt}
C {lab_pin.sym} 1980 1050 0 0 {name=l116 lab=vtune_fb}
C {lab_pin.sym} 2020 1080 0 1 {name=l117 lab=vrep}
C {lab_pin.sym} 2020 1050 0 1 {name=l118 lab=vrep}
T {MT: 4/0.5 ng=1. copy of one triode branch} 2060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1350 0 0 {name=RREF w=0.5e-6 l=25.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1320 0 1 {name=l119 lab=vrep}
C {lab_pin.sym} 2000 1380 0 1 {name=l120 lab=de}
T {RREF: rppd 0.5/25.8 um. 13.4 kOhm = 2 x 6.7 kOhm, the triodes' share of a side: 6.7k || RB 2.1k = 1.6k; rppd like RB, so both track} 2060 1340 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2000 1500 0 0 {name=PT w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 1470 0 1 {name=l121 lab=tl}
C {lab_pin.sym} 1980 1500 0 0 {name=l122 lab=vb_dac}
C {lab_pin.sym} 2020 1530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2020 1500 0 1 {name=l124 lab=vdd}
T {PT: 2/4 ng=1. OTA tail, 2 uA off the DAC unit line} 2060 1490 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2000 1650 0 0 {name=PA w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2020 1620 0 1 {name=l125 lab=oa}
C {lab_pin.sym} 1980 1650 0 0 {name=l126 lab=dt}
C {lab_pin.sym} 2020 1680 0 1 {name=l127 lab=tl}
C {lab_pin.sym} 2020 1650 0 1 {name=l128 lab=tl}
T {PA: 8/2 ng=1. OTA pair in weak inversion (headroom at ss_cold); wide for low V_SG (tail headroom), L=2 for low systematic offset} 2060 1640 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2000 1800 0 0 {name=PB w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2020 1770 0 1 {name=l129 lab=vtune}
C {lab_pin.sym} 1980 1800 0 0 {name=l130 lab=de}
C {lab_pin.sym} 2020 1830 0 1 {name=l131 lab=tl}
C {lab_pin.sym} 2020 1800 0 1 {name=l132 lab=tl}
T {PB: 8/2 ng=1. match of PA} 2060 1790 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2600 1650 0 0 {name=NA w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 1620 0 1 {name=l133 lab=oa}
C {lab_pin.sym} 2580 1650 0 0 {name=l134 lab=oa}
C {lab_pin.sym} 2620 1680 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2620 1650 0 1 {name=l136 lab=vss}
T {NA: 1/8 ng=1. OTA mirror diode; long and out of weak inversion, so V_DS mismatch with NB costs little offset} 2660 1640 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2600 1800 0 0 {name=NB w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 1770 0 1 {name=l137 lab=vtune}
C {lab_pin.sym} 2580 1800 0 0 {name=l138 lab=oa}
C {lab_pin.sym} 2620 1830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2620 1800 0 1 {name=l140 lab=vss}
T {NB: 1/8 ng=1. OTA output; pulls vtune to 0 V when MT's drop exceeds RREF's} 2660 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1950 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1920 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2600 1980 0 1 {name=l142 lab=vtune}
T {CT: cap_cmim 30x30 um. 1.35 pF: vtune decoupling and servo compensation} 2660 1940 0 0 0.15 0.15 {}
