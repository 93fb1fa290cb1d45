v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_pair: main and replica shunt-feedback TIA, identical; the replica input carries the photodiode's dummy} -200 -300 0 0 0.3 0.3 {}
T {Each side: NMOS common source M1, PMOS source load M3 (vbp_tia copy), diode NMOS M2 on the output that sets} -200 -260 0 0 0.2 0.2 {}
T {the open-loop gain A = gm1/(gm2+gds) ~ 5 as a width ratio (tracks over corners, keeps the loop near one pole),} -200 -235 0 0 0.2 0.2 {}
T {rppd RF from the output to fb (RF's input end; joined to the input gate outside, in rx_channel, so the loop can be broken).} -200 -210 0 0 0.2 0.2 {}
T {Zt = (gm1*RF - 1)/gm1 * A/(1+A) ~ 5.2 kOhm; tt: ~1.4 mA a side, out ~0.55 V, BW ~420 MHz with the gain stage input as load.} -200 -185 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 0 0 0 {name=M3M w=60u l=0.5u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp_tia}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tia_m}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M3M: 60/0.5 x12, 30 x the 2/0.5 vbp_tia diode (50 uA):} 40 -60 0 0 0.15 0.15 {}
T {~1.4 mA at V_SD 0.6 V (1.5 mA at the ref's V_SD);} 40 -45 0 0 0.15 0.15 {}
T {L=0.5u as the contract; V_SD >= 0.45 V at ss_cold} 40 -30 0 0 0.15 0.15 {}
C {nmos_lv.sym} 0 200 0 0 {name=M1M w=48u l=0.13u ng=8 m=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=tia_m}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {M1M: 48/0.13 x8, input: ~1.28 mA, V_GS ~0.60 V} -230 250 0 0 0.15 0.15 {}
T {(out ~0.56 V at tt, 0.63 V at ss_cold); gm ~12 mS} -230 265 0 0 0.15 0.15 {}
T {at ~27 uA/um: gm*RF ~ 31 >> 1, minimum L for low Cgg} -230 280 0 0 0.15 0.15 {}
C {nmos_lv.sym} 220 200 0 0 {name=M2M w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 200 200 0 0 {name=l9 lab=tia_m}
C {lab_pin.sym} 240 170 0 1 {name=l10 lab=tia_m}
C {lab_pin.sym} 240 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 240 200 0 1 {name=l12 lab=vss}
T {M2M: 8/0.13 x2, diode on the output, 1/6 of M1:} 260 250 0 0 0.15 0.15 {}
T {~0.13 mA; output R ~ 1/(gm2+gds) ~ 420 Ohm sets A ~ 5,} 260 265 0 0 0.15 0.15 {}
T {loop gain 14 dB, output pole well above the crossover} 260 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 480 100 0 0 {name=RFM w=1.0e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 70 0 1 {name=l13 lab=tia_m}
C {lab_pin.sym} 480 130 0 1 {name=l14 lab=fb_m}
T {RFM: rppd 1/23 um, 6.0 kOhm (260 Ohm/sq): Zt_se ~5.2 kOhm, TIA pole ~420 MHz for the AI to lift;} 520 90 0 0 0.15 0.15 {}
T {its 4kT/RF is 2.3 pA/rtHz for the pair, about a third of the noise} 520 105 0 0 0.15 0.15 {}
T {carries the DAC common-mode current (in ~55 mV above out)} 520 120 0 0 0.15 0.15 {}
C {pmos_lv.sym} 900 0 0 0 {name=M3R w=60u l=0.5u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=vbp_tia}
C {lab_pin.sym} 920 -30 0 1 {name=l16 lab=tia_r}
C {lab_pin.sym} 920 30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l18 lab=vdd}
T {M3R: 60/0.5 x12, 30 x the 2/0.5 vbp_tia diode (50 uA):} 940 -60 0 0 0.15 0.15 {}
T {~1.4 mA at V_SD 0.6 V (1.5 mA at the ref's V_SD);} 940 -45 0 0 0.15 0.15 {}
T {L=0.5u as the contract; V_SD >= 0.45 V at ss_cold} 940 -30 0 0 0.15 0.15 {}
C {nmos_lv.sym} 900 200 0 0 {name=M1R w=48u l=0.13u ng=8 m=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 880 200 0 0 {name=l19 lab=in_r}
C {lab_pin.sym} 920 170 0 1 {name=l20 lab=tia_r}
C {lab_pin.sym} 920 230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l22 lab=vss}
T {M1R: 48/0.13 x8, input: ~1.28 mA, V_GS ~0.60 V} 670 250 0 0 0.15 0.15 {}
T {(out ~0.56 V at tt, 0.63 V at ss_cold); gm ~12 mS} 670 265 0 0 0.15 0.15 {}
T {at ~27 uA/um: gm*RF ~ 31 >> 1, minimum L for low Cgg} 670 280 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1120 200 0 0 {name=M2R w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1100 200 0 0 {name=l23 lab=tia_r}
C {lab_pin.sym} 1140 170 0 1 {name=l24 lab=tia_r}
C {lab_pin.sym} 1140 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1140 200 0 1 {name=l26 lab=vss}
T {M2R: 8/0.13 x2, diode on the output, 1/6 of M1:} 1160 250 0 0 0.15 0.15 {}
T {~0.13 mA; output R ~ 1/(gm2+gds) ~ 420 Ohm sets A ~ 5,} 1160 265 0 0 0.15 0.15 {}
T {loop gain 14 dB, output pole well above the crossover} 1160 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 100 0 0 {name=RFR w=1.0e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 70 0 1 {name=l27 lab=tia_r}
C {lab_pin.sym} 1380 130 0 1 {name=l28 lab=fb_r}
T {RFR: rppd 1/23 um, 6.0 kOhm (260 Ohm/sq): Zt_se ~5.2 kOhm, TIA pole ~420 MHz for the AI to lift;} 1420 90 0 0 0.15 0.15 {}
T {its 4kT/RF is 2.3 pA/rtHz for the pair, about a third of the noise} 1420 105 0 0 0.15 0.15 {}
T {carries the DAC common-mode current (in ~55 mV above out)} 1420 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CDUM model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l29 lab=in_r}
C {lab_pin.sym} 1700 230 0 1 {name=l30 lab=vss}
T {CDUM: 11.5 x 11.5 um cap_cmim, 200 fF} 1740 190 0 0 0.15 0.15 {}
T {(1.5 fF/um2 + edge): the photodiode's dummy} 1740 205 0 0 0.15 0.15 {}
C {ipin.sym} -180 300 0 0 {name=p1 lab=pd}
C {ipin.sym} -180 340 0 0 {name=p2 lab=in_r}
C {iopin.sym} -180 380 0 0 {name=p3 lab=fb_m}
C {iopin.sym} -180 420 0 0 {name=p4 lab=fb_r}
C {opin.sym} -180 460 0 0 {name=p5 lab=tia_m}
C {opin.sym} -180 500 0 0 {name=p6 lab=tia_r}
C {ipin.sym} -180 540 0 0 {name=p7 lab=vbp_tia}
C {ipin.sym} -20 660 0 0 {name=p10 lab=en}
C {iopin.sym} -180 580 0 0 {name=p8 lab=vdd}
C {iopin.sym} -180 620 0 0 {name=p9 lab=vss}
T {power-down (en low): the loads are off through vbp_tia at vdd; both outputs clamped to vss} 2100 -80 0 0 0.2 0.2 {}
C {pmos_lv.sym} 2100 0 0 0 {name=MENP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=en_b}
C {lab_pin.sym} 2080 0 0 0 {name=l32 lab=en}
C {lab_pin.sym} 2120 30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l34 lab=vdd}
T {MENP: 1/0.13, en_b = NOT en for the two clamps, min size} 2160 -10 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2100 150 0 0 {name=MENN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 120 0 1 {name=l35 lab=en_b}
C {lab_pin.sym} 2080 150 0 0 {name=l36 lab=en}
C {lab_pin.sym} 2120 180 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2120 150 0 1 {name=l38 lab=vss}
T {MENN: 0.5/0.13, pull-down of en_b} 2160 140 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2100 300 0 0 {name=MCLM w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 270 0 1 {name=l39 lab=tia_m}
C {lab_pin.sym} 2080 300 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 2120 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l42 lab=vss}
T {MCLM: 1/0.13, power-down clamp of tia_m: holds pd within a mV of vss with the dark current through RFM; ~1 fF on tia_m when off} 2160 290 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2100 450 0 0 {name=MCLR w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 420 0 1 {name=l43 lab=tia_r}
C {lab_pin.sym} 2080 450 0 0 {name=l44 lab=en_b}
C {lab_pin.sym} 2120 480 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2120 450 0 1 {name=l46 lab=vss}
T {MCLR: 1/0.13, equal to MCLM on tia_r} 2160 440 0 0 0.15 0.15 {}
