v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 140 120 140 {}
L 4 -120 -20 -120 140 {}
L 4 120 -20 120 140 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=code4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=code3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=code2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=code1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=code0 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=half dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=vb_dac dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=idac_m dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=idac_r dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=vdd dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=vss dir=inout}
L 4 -140 0 -120 0 {}
T {code4} -115 -5 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
T {code3} -115 15 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
T {code2} -115 35 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
T {code1} -115 55 0 0 0.15 0.15 {}
L 4 -140 80 -120 80 {}
T {code0} -115 75 0 0 0.15 0.15 {}
L 4 -140 100 -120 100 {}
T {half} -115 95 0 0 0.15 0.15 {}
L 4 -140 120 -120 120 {}
T {vb_dac} -115 115 0 0 0.15 0.15 {}
L 4 120 0 140 0 {}
T {idac_m} 115 -5 0 1 0.15 0.15 {}
L 4 120 20 140 20 {}
T {idac_r} 115 15 0 1 0.15 0.15 {}
L 4 120 40 140 40 {}
T {vdd} 115 35 0 1 0.15 0.15 {}
L 4 120 60 140 60 {}
T {vss} 115 55 0 1 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
