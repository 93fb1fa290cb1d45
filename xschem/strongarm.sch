v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: StrongARM latch + NOR SR latch; cmp = 1 when V(inp) > V(inn)} -600 -700 0 0 0.3 0.3 {}
T {phi = NOR(clk, NOT cmp_en): evaluates while clk is low and cmp_en = 1 (fires on the falling clk edge),} -600 -660 0 0 0.2 0.2 {}
T {resets while clk is high; cmp_en = 0 holds phi low (reset, no switching) and MQR clears the SR latch (cmp = 0).} -600 -630 0 0 0.2 0.2 {}
T {Input pair sits behind rppd isolation (~7.6 kOhm): the outputs see no gate capacitance at signal frequencies.} -600 -600 0 0 0.2 0.2 {}
C {ipin.sym} -600 -550 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -520 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -490 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -460 0 0 {name=p4 lab=cmp_en}
C {opin.sym} -600 -430 0 0 {name=p5 lab=cmp}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=RIP w=1e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=gp}
T {RIP: 1/29 um, ~7.6 kOhm: tau 8.9 ns with the pair's gate on (~1.1 pF) at ss_cold; 1 um wide so that the sheet mismatch (1.5 %/sqrt(WL)) leaves the kickback's recovery matched. No gate cap_cmim: it would take tau past 10 ns, and the limited tail keeps the common-mode kick at the gate under 100 mV} -260 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RIN w=1e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l3 lab=inn}
C {lab_pin.sym} -300 -70 0 1 {name=l4 lab=gn}
T {RIN: equal to RIP} -260 -120 0 0 0.15 0.15 {}
T {clock gate} -600 80 0 0 0.2 0.2 {}
C {pmos_lv.sym} -550 150 0 0 {name=MPEN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -530 120 0 1 {name=l9 lab=en_b}
C {lab_pin.sym} -570 150 0 0 {name=l10 lab=cmp_en}
C {lab_pin.sym} -530 180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -530 150 0 1 {name=l12 lab=vdd}
T {MPEN: 1/0.13, en_b = NOT cmp_en, min size} -490 130 0 0 0.15 0.15 {}
C {nmos_lv.sym} -550 270 0 0 {name=MNEN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -530 240 0 1 {name=l13 lab=en_b}
C {lab_pin.sym} -570 270 0 0 {name=l14 lab=cmp_en}
C {lab_pin.sym} -530 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -530 270 0 1 {name=l16 lab=vss}
C {pmos_lv.sym} -300 150 0 0 {name=MPG1 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -280 120 0 1 {name=l17 lab=ng_x}
C {lab_pin.sym} -320 150 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} -280 180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -280 150 0 1 {name=l20 lab=vdd}
T {MPG1: 4/0.13, NOR pull-up (series): 4u each so phi rises in ~30 ps into tail + 4 reset gates} -240 130 0 0 0.15 0.15 {}
C {pmos_lv.sym} -300 270 0 0 {name=MPG2 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -280 240 0 1 {name=l21 lab=phi}
C {lab_pin.sym} -320 270 0 0 {name=l22 lab=clk}
C {lab_pin.sym} -280 300 0 1 {name=l23 lab=ng_x}
C {lab_pin.sym} -280 270 0 1 {name=l24 lab=vdd}
T {MPG2: 4/0.13, clk side next to the output} -240 250 0 0 0.15 0.15 {}
C {nmos_lv.sym} -300 390 0 0 {name=MNG1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 360 0 1 {name=l25 lab=phi}
C {lab_pin.sym} -320 390 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -280 420 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -280 390 0 1 {name=l28 lab=vss}
T {MNG1: 1/0.13, NOR pull-down, parallel} -240 370 0 0 0.15 0.15 {}
C {nmos_lv.sym} -300 510 0 0 {name=MNG2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 480 0 1 {name=l29 lab=phi}
C {lab_pin.sym} -320 510 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} -280 540 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -280 510 0 1 {name=l32 lab=vss}
T {MNG2: 1/0.13, holds phi low while idle} -240 490 0 0 0.15 0.15 {}
T {StrongARM core} 300 -520 0 0 0.2 0.2 {}
C {nmos_lv.sym} 600 500 0 0 {name=MT w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 470 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 580 500 0 0 {name=l34 lab=phi}
C {lab_pin.sym} 620 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l36 lab=vss}
T {MT: 0.5/1, current-limiting tail: the pair integrates at low overdrive (high gm/I), which divides the latch's and the pair's current-factor mismatch by a larger gain (a 4/0.13 switch: sigma 1.9 mV at tt)} 660 480 0 0 0.15 0.15 {}
C {nmos_lv.sym} 400 350 0 0 {name=M1 w=64u l=1.5u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u}
C {lab_pin.sym} 420 320 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 380 350 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 420 380 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 420 350 0 1 {name=l40 lab=vss}
T {M1: 64/1.5 x8, input (inp): WL = 96 um^2, 3.9 mV/sqrt(WL) per device, 0.56 mV for the pair; W/L 43 keeps it near weak inversion at the tail's current; long L for V_T ~0.3 V at a 0.45 V input CM} 460 330 0 0 0.15 0.15 {}
C {nmos_lv.sym} 800 350 0 0 {name=M2 w=64u l=1.5u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u}
C {lab_pin.sym} 820 320 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 780 350 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 820 380 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 820 350 0 1 {name=l44 lab=vss}
T {M2: 64/1.5 x8, input (inn), equal to M1} 860 330 0 0 0.15 0.15 {}
C {nmos_lv.sym} 400 150 0 0 {name=M3 w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 420 120 0 1 {name=l45 lab=on}
C {lab_pin.sym} 380 150 0 0 {name=l46 lab=op}
C {lab_pin.sym} 420 180 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 420 150 0 1 {name=l48 lab=vss}
T {M3: 8/1 as two 4 um fingers, latch NMOS: WL = 8 um^2 (sigma dVT 1.4 mV); divided by the integration gain it adds 0.2-0.4 mV at the input; the fingers share the drain, so on carries half the junction} 460 130 0 0 0.15 0.15 {}
C {nmos_lv.sym} 800 150 0 0 {name=M4 w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 820 120 0 1 {name=l49 lab=op}
C {lab_pin.sym} 780 150 0 0 {name=l50 lab=on}
C {lab_pin.sym} 820 180 0 1 {name=l51 lab=xp}
C {lab_pin.sym} 820 150 0 1 {name=l52 lab=vss}
T {M4: 8/1, equal to M3} 860 130 0 0 0.15 0.15 {}
C {pmos_lv.sym} 400 -50 0 0 {name=M5 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 -80 0 1 {name=l53 lab=on}
C {lab_pin.sym} 380 -50 0 0 {name=l54 lab=op}
C {lab_pin.sym} 420 -20 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l56 lab=vdd}
T {M5: 4/1, latch PMOS: WL = 4 um^2 (sigma dVT 1.1 mV); at 4/0.5 it added 0.25 mV at the input; regenerates on/op to vdd} 460 -70 0 0 0.15 0.15 {}
C {pmos_lv.sym} 800 -50 0 0 {name=M6 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 -80 0 1 {name=l57 lab=op}
C {lab_pin.sym} 780 -50 0 0 {name=l58 lab=on}
C {lab_pin.sym} 820 -20 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 -50 0 1 {name=l60 lab=vdd}
T {M6: 4/1, equal to M5} 860 -70 0 0 0.15 0.15 {}
C {pmos_lv.sym} 100 -250 0 0 {name=MR1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -280 0 1 {name=l61 lab=on}
C {lab_pin.sym} 80 -250 0 0 {name=l62 lab=phi}
C {lab_pin.sym} 120 -220 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 120 -250 0 1 {name=l64 lab=vdd}
T {MR1: 1/0.13, reset of on} 160 -270 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1100 -250 0 0 {name=MR2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 -280 0 1 {name=l65 lab=op}
C {lab_pin.sym} 1080 -250 0 0 {name=l66 lab=phi}
C {lab_pin.sym} 1120 -220 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 -250 0 1 {name=l68 lab=vdd}
T {MR2: 1/0.13, reset of op} 1160 -270 0 0 0.15 0.15 {}
C {pmos_lv.sym} 100 250 0 0 {name=MR3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 220 0 1 {name=l69 lab=xn}
C {lab_pin.sym} 80 250 0 0 {name=l70 lab=phi}
C {lab_pin.sym} 120 280 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 120 250 0 1 {name=l72 lab=vdd}
T {MR3: 1/0.13, reset of xn: no memory of the last decision on the pair's drains} 160 230 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1100 250 0 0 {name=MR4 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 220 0 1 {name=l73 lab=xp}
C {lab_pin.sym} 1080 250 0 0 {name=l74 lab=phi}
C {lab_pin.sym} 1120 280 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1120 250 0 1 {name=l76 lab=vdd}
T {MR4: 1/0.13, reset of xp} 1160 230 0 0 0.15 0.15 {}
T {output buffers (equal loads on on/op) and NOR SR latch} 1400 -520 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1400 -450 0 0 {name=MPBN w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 -480 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 1380 -450 0 0 {name=l78 lab=on}
C {lab_pin.sym} 1420 -420 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 -450 0 1 {name=l80 lab=vdd}
T {MPBN: 0.3/0.5, sb = NOT on, skewed (weak PMOS): trips near V_Tn, below the common-mode dip of on/op before they split,} 1460 -470 0 0 0.15 0.15 {}
T {so sb and rb are never high together (no SR glitch); same as the BP inverter} 1460 -400 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 -330 0 0 {name=MNBN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 -360 0 1 {name=l81 lab=sb}
C {lab_pin.sym} 1380 -330 0 0 {name=l82 lab=on}
C {lab_pin.sym} 1420 -300 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 -330 0 1 {name=l84 lab=vss}
C {pmos_lv.sym} 1400 -150 0 0 {name=MPBP w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 -180 0 1 {name=l85 lab=rb}
C {lab_pin.sym} 1380 -150 0 0 {name=l86 lab=op}
C {lab_pin.sym} 1420 -120 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l88 lab=vdd}
T {MPBP: 0.3/0.5, rb = NOT op, equal to the sb inverter} 1460 -170 0 0 0.15 0.15 {}
C {nmos_lv.sym} 1400 -30 0 0 {name=MNBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 -60 0 1 {name=l89 lab=rb}
C {lab_pin.sym} 1380 -30 0 0 {name=l90 lab=op}
C {lab_pin.sym} 1420 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 -30 0 1 {name=l92 lab=vss}
C {pmos_lv.sym} 1700 -450 0 0 {name=MQP1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 -480 0 1 {name=l93 lab=q_x}
C {lab_pin.sym} 1680 -450 0 0 {name=l94 lab=rb}
C {lab_pin.sym} 1720 -420 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1720 -450 0 1 {name=l96 lab=vdd}
T {MQP1: 2/0.13, NOR q = NOR(rb, qb), series PMOS 2u} 1760 -470 0 0 0.15 0.15 {}
C {pmos_lv.sym} 1700 -330 0 0 {name=MQP2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 -360 0 1 {name=l97 lab=q}
C {lab_pin.sym} 1680 -330 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 1720 -300 0 1 {name=l99 lab=q_x}
C {lab_pin.sym} 1720 -330 0 1 {name=l100 lab=vdd}
C {nmos_lv.sym} 1700 -210 0 0 {name=MQN1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 -240 0 1 {name=l101 lab=q}
C {lab_pin.sym} 1680 -210 0 0 {name=l102 lab=rb}
C {lab_pin.sym} 1720 -180 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1720 -210 0 1 {name=l104 lab=vss}
C {nmos_lv.sym} 1700 -90 0 0 {name=MQN2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 -120 0 1 {name=l105 lab=q}
C {lab_pin.sym} 1680 -90 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1720 -60 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1720 -90 0 1 {name=l108 lab=vss}
C {nmos_lv.sym} 1700 30 0 0 {name=MQR w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 0 0 1 {name=l133 lab=q}
C {lab_pin.sym} 1680 30 0 0 {name=l134 lab=en_b}
C {lab_pin.sym} 1720 60 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1720 30 0 1 {name=l136 lab=vss}
T {MQR: 1/0.13, holds q low while cmp_en = 0, so the idle latch has one state (q = 0, cmp = 0) and draws no current;} 1760 10 0 0 0.15 0.15 {}
T {against the MQP1/MQP2 stack (2 um each in series) it pulls a q left high to 0.26 V or less, under the qb gate's trip (0.55 V or more), skewed corners included} 1760 40 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2000 -450 0 0 {name=MBP1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 -480 0 1 {name=l109 lab=qb_x}
C {lab_pin.sym} 1980 -450 0 0 {name=l110 lab=sb}
C {lab_pin.sym} 2020 -420 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 -450 0 1 {name=l112 lab=vdd}
T {MBP1: 2/0.13, NOR qb = NOR(sb, q), equal to the q gate} 2060 -470 0 0 0.15 0.15 {}
C {pmos_lv.sym} 2000 -330 0 0 {name=MBP2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 -360 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 1980 -330 0 0 {name=l114 lab=q}
C {lab_pin.sym} 2020 -300 0 1 {name=l115 lab=qb_x}
C {lab_pin.sym} 2020 -330 0 1 {name=l116 lab=vdd}
C {nmos_lv.sym} 2000 -210 0 0 {name=MBN1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 -240 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 1980 -210 0 0 {name=l118 lab=sb}
C {lab_pin.sym} 2020 -180 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 -210 0 1 {name=l120 lab=vss}
C {nmos_lv.sym} 2000 -90 0 0 {name=MBN2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 -120 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 1980 -90 0 0 {name=l122 lab=q}
C {lab_pin.sym} 2020 -60 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2020 -90 0 1 {name=l124 lab=vss}
C {pmos_lv.sym} 2300 -450 0 0 {name=MPO w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2320 -480 0 1 {name=l125 lab=cmp}
C {lab_pin.sym} 2280 -450 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 2320 -420 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2320 -450 0 1 {name=l128 lab=vdd}
T {MPO: 2/0.13, cmp = NOT qb: drives the SAR logic, isolates the latch} 2360 -470 0 0 0.15 0.15 {}
C {nmos_lv.sym} 2300 -330 0 0 {name=MNO w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -360 0 1 {name=l129 lab=cmp}
C {lab_pin.sym} 2280 -330 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 2320 -300 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2320 -330 0 1 {name=l132 lab=vss}
