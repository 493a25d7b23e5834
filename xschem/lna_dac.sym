v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -100 120 100 {}
L 4 -140 -160 -120 -160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=vdd dir=inout}
T {vdd} -115 -166 0 0 0.2 0.2 {}
L 4 -140 -140 -120 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=vss dir=inout}
T {vss} -115 -146 0 0 0.2 0.2 {}
L 4 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=iref dir=in}
T {iref} -115 -126 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=dac0 dir=in}
T {dac0} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=dac1 dir=in}
T {dac1} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=dac2 dir=in}
T {dac2} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=dac3 dir=in}
T {dac3} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=fb0 dir=in}
T {fb0} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=fb1 dir=in}
T {fb1} -115 -6 0 0 0.2 0.2 {}
L 4 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=fb2 dir=in}
T {fb2} 115 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=vrep dir=inout}
T {vrep} 115 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=vloc dir=out}
T {vloc} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=vsense dir=in}
T {vsense} 115 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=vgp dir=out}
T {vgp} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=fbn dir=out}
T {fbn} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=vbb dir=out}
T {vbb} 115 34 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=bbn dir=out}
T {bbn} 115 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=vbg dir=out}
T {vbg} 115 74 0 1 0.2 0.2 {}
L 4 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=vrsense dir=in}
T {vrsense} 115 94 0 1 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
