v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -30 120 40 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=x dir=in}
T {x} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=g dir=out}
T {g} -115 -6 0 0 0.2 0.2 {}
L 4 140 -10 120 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=vloc dir=inout}
T {vloc} 115 -16 0 1 0.2 0.2 {}
L 4 140 10 120 10 {}
B 5 137.5 7.5 142.5 12.5 {name=vbg dir=in}
T {vbg} 115 4 0 1 0.2 0.2 {}
L 4 140 30 120 30 {}
B 5 137.5 27.5 142.5 32.5 {name=vss dir=inout}
T {vss} 115 24 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
