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
L 4 -120 80 120 80 {}
L 4 -120 -20 -120 80 {}
L 4 120 -20 120 80 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=inp dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=inn dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=clk dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=cmp_en dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=cmp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=vdd dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=vss dir=inout}
L 4 -140 0 -120 0 {}
T {inp} -115 -5 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
T {inn} -115 15 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
T {clk} -115 35 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
T {cmp_en} -115 55 0 0 0.15 0.15 {}
L 4 120 0 140 0 {}
T {cmp} 115 -5 0 1 0.15 0.15 {}
L 4 120 20 140 20 {}
T {vdd} 115 15 0 1 0.15 0.15 {}
L 4 120 40 140 40 {}
T {vss} 115 35 0 1 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
