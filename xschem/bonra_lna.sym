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
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=rfin dir=in}
T {rfin} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=rfout dir=out}
T {rfout} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vdd dir=inout}
T {vdd} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vss dir=inout}
T {vss} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=iref dir=in}
T {iref} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=dac0 dir=in}
T {dac0} -115 -6 0 0 0.2 0.2 {}
L 4 140 -50 120 -50 {}
B 5 137.5 -52.5 142.5 -47.5 {name=dac1 dir=in}
T {dac1} 115 -56 0 1 0.2 0.2 {}
L 4 140 -30 120 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=dac2 dir=in}
T {dac2} 115 -36 0 1 0.2 0.2 {}
L 4 140 -10 120 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=dac3 dir=in}
T {dac3} 115 -16 0 1 0.2 0.2 {}
L 4 140 10 120 10 {}
B 5 137.5 7.5 142.5 12.5 {name=fb0 dir=in}
T {fb0} 115 4 0 1 0.2 0.2 {}
L 4 140 30 120 30 {}
B 5 137.5 27.5 142.5 32.5 {name=fb1 dir=in}
T {fb1} 115 24 0 1 0.2 0.2 {}
L 4 140 50 120 50 {}
B 5 137.5 47.5 142.5 52.5 {name=fb2 dir=in}
T {fb2} 115 44 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
