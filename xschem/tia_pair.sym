v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -120 130 -120 130 120 -130 120 -130 -120 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=pd dir=in}
L 4 -150 -80 -130 -80 {}
T {pd} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=in_r dir=in}
L 4 -150 -40 -130 -40 {}
T {in_r} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=fb_m dir=inout}
L 4 -150 0 -130 0 {}
T {fb_m} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=fb_r dir=inout}
L 4 -150 40 -130 40 {}
T {fb_r} -125 34 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=tia_m dir=out}
L 4 130 -40 150 -40 {}
T {tia_m} 125 -46 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=tia_r dir=out}
L 4 130 0 150 0 {}
T {tia_r} 125 -6 0 1 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vbp_tia dir=in}
L 4 -150 80 -130 80 {}
T {vbp_tia} -125 74 0 0 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=en dir=in}
L 4 130 80 150 80 {}
T {en} 125 74 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 135 -135 0 0 0.2 0.2 {}
