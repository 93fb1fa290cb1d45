v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_stage: tail-less pseudo-differential NMOS CS pair, each side loaded by a simple active inductor (M_L, gate to the output through triode PMOS branches at vtune, bounded by an rppd) and a PMOS bleed.} -200 -560 0 0 0.25 0.25 {}
T {Polarity: drain of the inp device is outn, drain of the inn device is outp: outp-outn = +A(inp-inn). A = gm_in/gm_L ~ 1.25; output CM = vdd - V_SG(M_L at 7 uA/um), held there by the bias block's CM loop on vb_bleed.} -200 -520 0 0 0.2 0.2 {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -410 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -380 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -350 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vtune}
C {ipin.sym} -200 -290 0 0 {name=p6 lab=vb_bleed}
C {opin.sym} -200 -260 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 -230 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=vss}
C {nmos_lv.sym} 0 0 0 0 {name=MIN_P w=20u l=0.25u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MIN_P: 20/0.25 ng=4. ~0.9 mA at V_GS 0.6 V (the TIA output level), gm ~6 mS; L=0.25 for low g_ds (PSRR, R8); 5 um fingers} 60 -10 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 150 0 0 {name=MIN_N w=20u l=0.25u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {MIN_N: 20/0.25 ng=4. match of MIN_P (separate instance)} 60 140 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 300 0 0 {name=ML_N w=50u l=0.13u ng=10 m=1 as=11p ad=9.5p ps=64.4u pd=53.8u}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {ML_N: 50/0.13 ng=10. AI device: 0.35 mA at 7 uA/um (V_SG 0.55 V tt), gm_L ~4.5 mS = gm_in/1.25; narrow as the CM allows, its Cgs is the AI's capacitance and its drain loads the output} 60 290 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 450 0 0 {name=ML_P w=50u l=0.13u ng=10 m=1 as=11p ad=9.5p ps=64.4u pd=53.8u}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=outp}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vdd}
T {ML_P: 50/0.13 ng=10. match of ML_N} 60 440 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 600 0 0 {name=MB_N w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=vb_bleed}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vdd}
T {MB_N: 40/0.5 ng=8. bleed: the rest of the input current, 0.2-1 mA over corners; L=0.5 for low g_ds; 40:1 copy of the bias block's bleed diode} 60 590 0 0 0.15 0.15 {}
C {pmos_lv.sym} 0 750 0 0 {name=MB_P w=40u l=0.5u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=outp}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=vb_bleed}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vdd}
T {MB_P: 40/0.5 ng=8. match of MB_N} 60 740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RS_P w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 0 930 0 1 {name=l26 lab=vcm}
T {RS_P: rppd 0.5/100 um. 51 kOhm: CM sense; across the ~200 Ohm outputs it costs < 0.5 % gain} 60 890 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1050 0 0 {name=RS_N w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1020 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 0 1080 0 1 {name=l28 lab=vcm}
T {RS_N: rppd 0.5/100 um. match of RS_P} 60 1040 0 0 0.15 0.15 {}
T {AI gate resistor, each side: 2 triode branches at vtune (each a separate instance in its own n-well, bulk on its source = the output end) in parallel with RB (design decision, R1): at ss_cold the output CM (0.45 V) leaves the triodes nearly off at vtune = 0 V and RB bounds R there (2.1 kOhm); elsewhere the bias servo sets vtune so that triodes || RB = 1.6 kOhm. R is chosen for the channel: the stage alone peaks ~2.5 dB near 2.5 GHz, which lifts a flat 800 MHz TIA's roll-off (channel flat). L = 0.5 keeps the triodes in strong inversion at tt, where the servo's replica is accurate.} 900 -440 0 0 0.2 0.2 {}
C {pmos_lv.sym} 900 -250 0 0 {name=MT_N0 w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 -280 0 1 {name=l29 lab=gn}
C {lab_pin.sym} 880 -250 0 0 {name=l30 lab=vtune}
C {lab_pin.sym} 920 -220 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=outn}
T {MT_N0: 4/0.5 ng=1. triode branch, outn side: ~13 kOhm at tt (vtune ~0.19 V)} 960 -260 0 0 0.15 0.15 {}
C {pmos_lv.sym} 900 50 0 0 {name=MT_P0 w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 20 0 1 {name=l33 lab=gp}
C {lab_pin.sym} 880 50 0 0 {name=l34 lab=vtune}
C {lab_pin.sym} 920 80 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 920 50 0 1 {name=l36 lab=outp}
T {MT_P0: 4/0.5 ng=1. triode branch, outp side} 960 40 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1600 -250 0 0 {name=MT_N1 w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -280 0 1 {name=l37 lab=gn}
C {lab_pin.sym} 1580 -250 0 0 {name=l38 lab=vtune}
C {lab_pin.sym} 1620 -220 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 1620 -250 0 1 {name=l40 lab=outn}
T {MT_N1: 4/0.5 ng=1. triode branch, outn side: ~13 kOhm at tt (vtune ~0.19 V)} 1660 -260 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1600 50 0 0 {name=MT_P1 w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 20 0 1 {name=l41 lab=gp}
C {lab_pin.sym} 1580 50 0 0 {name=l42 lab=vtune}
C {lab_pin.sym} 1620 80 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 1620 50 0 1 {name=l44 lab=outp}
T {MT_P1: 4/0.5 ng=1. triode branch, outp side} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RB_N w=1e-6 l=7.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l45 lab=gn}
C {lab_pin.sym} 900 330 0 1 {name=l46 lab=outn}
T {RB_N: rppd 1/7.85 um. 2.1 kOhm: bounds R_AI where the triode is off (ss_cold)} 960 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 450 0 0 {name=RB_P w=1e-6 l=7.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 420 0 1 {name=l47 lab=gp}
C {lab_pin.sym} 900 480 0 1 {name=l48 lab=outp}
T {RB_P: rppd 1/7.85 um. match of RB_N} 960 440 0 0 0.15 0.15 {}
