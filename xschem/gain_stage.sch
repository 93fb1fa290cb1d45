v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_stage: tail-less pseudo-differential NMOS CS pair, each side loaded by a simple active inductor and a PMOS bleed.} -200 -560 0 0 0.25 0.25 {}
T {The inp device drives outn and the inn device outp, so outp - outn = +G (inp - inn), G = gm_in/gm_L ~ 0.8. M_L is diode-connected at DC through its gate resistance (six triode} -200 -525 0 0 0.2 0.2 {}
T {PMOS at vtune in parallel with RB), so the output CM is vdd - V_SG(M_L), held at M_L target density by the bias block loop on vb_bleed. The AI zero is R_g (C_gs(M_L) + CG).} -200 -500 0 0 0.2 0.2 {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -410 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -380 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -350 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vtune}
C {ipin.sym} -200 -290 0 0 {name=p6 lab=vb_bleed}
C {opin.sym} -200 -260 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 -230 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=vss}
C {nmos_lv.sym} 0 0 0 0 {name=MIN_N w=10u l=0.25u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MIN_N: 10/0.25 ng=2: ~0.3 mA at the TIA output level, gm ~2.4 mS for G ~0.8; L = 0.25 for low g_ds (supply ripple)} 60 -10 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 150 0 0 {name=ML_P w=240u l=0.3u ng=24 m=1 as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {ML_P: 240/0.3 ng=24: AI device, ~0.14 mA in weak inversion, gm_L ~2.8 mS; L = 0.3 has a lower |V_T| than 0.13, which keeps the output CM at 0.6 V at ss_cold where the triodes must conduct; its ~0.5 pF gate is most of C_g} 60 140 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 300 0 0 {name=MB_P w=24u l=0.5u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vb_bleed}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {MB_P: 24/0.5 ng=6: bleed, 24:1 copy of the bias block diode MBD; carries I_in - I_ML (0.1-0.22 mA over corners); wide for V_DSAT below the V_SG of M_L that it sees at ff, 1.08 V, -20 C} 60 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 450 0 0 {name=MT_P0 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=gp}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=vtune}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=outp}
T {MT_P0: 12/0.3 ng=2: triode branch, own n-well tied to outp; six in parallel ~1.3 kOhm at the servo target; sized so the servo holds it with vtune 0.12 V at ss_cold and 0.65 V at ff_hot} 60 440 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 600 0 0 {name=MT_P1 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=gp}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=vtune}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=outp}
T {MT_P1: triode branch, outp side, own n-well on its source} 60 590 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 750 0 0 {name=MT_P2 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=gp}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=vtune}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=outp}
T {MT_P2: triode branch, outp side, own n-well on its source} 60 740 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 900 0 0 {name=MT_P3 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=gp}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=vtune}
C {lab_pin.sym} 20 930 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 20 900 0 1 {name=l28 lab=outp}
T {MT_P3: triode branch, outp side, own n-well on its source} 60 890 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 1050 0 0 {name=MT_P4 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 20 1020 0 1 {name=l29 lab=gp}
C {lab_pin.sym} -20 1050 0 0 {name=l30 lab=vtune}
C {lab_pin.sym} 20 1080 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 20 1050 0 1 {name=l32 lab=outp}
T {MT_P4: triode branch, outp side, own n-well on its source} 60 1040 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 1200 0 0 {name=MT_P5 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=gp}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=vtune}
C {lab_pin.sym} 20 1230 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 20 1200 0 1 {name=l36 lab=outp}
T {MT_P5: triode branch, outp side, own n-well on its source} 60 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=RB_P w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1320 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 0 1380 0 1 {name=l38 lab=outp}
T {RB_P: rppd 1/8.5 um, 2.3 kOhm: bounds R_g where the triodes are weakest; at tt the triodes carry ~60 % of the gate conductance} 60 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CG_P model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l39 lab=gp}
C {lab_pin.sym} 0 1530 0 1 {name=l40 lab=vdd}
T {CG_P: cap_cmim 8x8 um, ~0.1 pF to vdd: the matched part of the AI gate capacitance} 60 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1650 0 0 {name=RS_P w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1620 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 0 1680 0 1 {name=l42 lab=vcm}
T {RS_P: rppd 0.5/100 um, 51 kOhm: output CM sense; costs < 1 % of the gain at ~1/gm_L output resistance} 60 1640 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 1800 0 0 {name=MIN_P w=10u l=0.25u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 20 1770 0 1 {name=l43 lab=outn}
C {lab_pin.sym} -20 1800 0 0 {name=l44 lab=inp}
C {lab_pin.sym} 20 1830 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l46 lab=vss}
T {MIN_P: match of MIN_N (separate instance)} 60 1790 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 0 0 0 {name=ML_N w=240u l=0.3u ng=24 m=1 as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {lab_pin.sym} 720 -30 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 680 0 0 0 {name=l48 lab=gn}
C {lab_pin.sym} 720 30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l50 lab=vdd}
T {ML_N: match of ML_P} 760 -10 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 150 0 0 {name=MB_N w=24u l=0.5u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u}
C {lab_pin.sym} 720 120 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 680 150 0 0 {name=l52 lab=vb_bleed}
C {lab_pin.sym} 720 180 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 150 0 1 {name=l54 lab=vdd}
T {MB_N: match of MB_P} 760 140 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 300 0 0 {name=MT_N0 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 720 270 0 1 {name=l55 lab=gn}
C {lab_pin.sym} 680 300 0 0 {name=l56 lab=vtune}
C {lab_pin.sym} 720 330 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 720 300 0 1 {name=l58 lab=outn}
T {MT_N0: 12/0.3 ng=2: triode branch, own n-well tied to outn; six in parallel ~1.3 kOhm at the servo target; sized so the servo holds it with vtune 0.12 V at ss_cold and 0.65 V at ff_hot} 760 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 450 0 0 {name=MT_N1 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 720 420 0 1 {name=l59 lab=gn}
C {lab_pin.sym} 680 450 0 0 {name=l60 lab=vtune}
C {lab_pin.sym} 720 480 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 720 450 0 1 {name=l62 lab=outn}
T {MT_N1: triode branch, outn side, own n-well on its source} 760 440 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 600 0 0 {name=MT_N2 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 720 570 0 1 {name=l63 lab=gn}
C {lab_pin.sym} 680 600 0 0 {name=l64 lab=vtune}
C {lab_pin.sym} 720 630 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 720 600 0 1 {name=l66 lab=outn}
T {MT_N2: triode branch, outn side, own n-well on its source} 760 590 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 750 0 0 {name=MT_N3 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 720 720 0 1 {name=l67 lab=gn}
C {lab_pin.sym} 680 750 0 0 {name=l68 lab=vtune}
C {lab_pin.sym} 720 780 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 720 750 0 1 {name=l70 lab=outn}
T {MT_N3: triode branch, outn side, own n-well on its source} 760 740 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 900 0 0 {name=MT_N4 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 720 870 0 1 {name=l71 lab=gn}
C {lab_pin.sym} 680 900 0 0 {name=l72 lab=vtune}
C {lab_pin.sym} 720 930 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 720 900 0 1 {name=l74 lab=outn}
T {MT_N4: triode branch, outn side, own n-well on its source} 760 890 0 0 0.15 0.15 {}
C {pmos_lv.sym} 700 1050 0 0 {name=MT_N5 w=12u l=0.3u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 720 1020 0 1 {name=l75 lab=gn}
C {lab_pin.sym} 680 1050 0 0 {name=l76 lab=vtune}
C {lab_pin.sym} 720 1080 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 720 1050 0 1 {name=l78 lab=outn}
T {MT_N5: triode branch, outn side, own n-well on its source} 760 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 1200 0 0 {name=RB_N w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1170 0 1 {name=l79 lab=gn}
C {lab_pin.sym} 700 1230 0 1 {name=l80 lab=outn}
T {RB_N: match of RB_P} 760 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 1350 0 0 {name=CG_N model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1320 0 1 {name=l81 lab=gn}
C {lab_pin.sym} 700 1380 0 1 {name=l82 lab=vdd}
T {CG_N: match of CG_P} 760 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 1500 0 0 {name=RS_N w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1470 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 700 1530 0 1 {name=l84 lab=vcm}
T {RS_N: match of RS_P} 760 1490 0 0 0.15 0.15 {}
