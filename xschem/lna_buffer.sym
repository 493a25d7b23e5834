v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -40 120 40 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=g dir=in}
T {g} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=rfout dir=out}
T {rfout} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vbb dir=in}
T {vbb} -115 -6 0 0 0.2 0.2 {}
L 4 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=bbn dir=in}
T {bbn} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=vdd dir=inout}
T {vdd} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=vss dir=inout}
T {vss} 115 14 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
