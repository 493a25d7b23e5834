v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -70 120 70 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=rfin dir=in}
T {rfin} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=x dir=out}
T {x} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vloc dir=inout}
T {vloc} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vrep dir=inout}
T {vrep} -115 -6 0 0 0.2 0.2 {}
L 4 140 -30 120 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=vgp dir=in}
T {vgp} 115 -36 0 1 0.2 0.2 {}
L 4 140 -10 120 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=fbn dir=in}
T {fbn} 115 -16 0 1 0.2 0.2 {}
L 4 140 10 120 10 {}
B 5 137.5 7.5 142.5 12.5 {name=vbg dir=in}
T {vbg} 115 4 0 1 0.2 0.2 {}
L 4 140 30 120 30 {}
B 5 137.5 27.5 142.5 32.5 {name=vss dir=inout}
T {vss} 115 24 0 1 0.2 0.2 {}
L 4 140 50 120 50 {}
B 5 137.5 47.5 142.5 52.5 {name=vsense dir=out}
T {vsense} 115 44 0 1 0.2 0.2 {}
L 4 140 70 120 70 {}
B 5 137.5 67.5 142.5 72.5 {name=vrsense dir=out}
T {vrsense} 115 64 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
