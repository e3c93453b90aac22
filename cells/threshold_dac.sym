v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=vdd dir=inout}
L 4 -100 -180 -80 -180 {}
T {vdd} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vss dir=inout}
L 4 -100 -140 -80 -140 {}
T {vss} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vmid dir=in}
L 4 -100 -100 -80 -100 {}
T {vmid} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=code5 dir=in}
L 4 -100 -60 -80 -60 {}
T {code5} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=code4 dir=in}
L 4 -100 -20 -80 -20 {}
T {code4} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code3 dir=in}
L 4 -100 20 -80 20 {}
T {code3} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code2 dir=in}
L 4 -100 60 -80 60 {}
T {code2} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code1 dir=in}
L 4 -100 100 -80 100 {}
T {code1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=code0 dir=in}
L 4 -100 140 -80 140 {}
T {code0} -75 134 0 0 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=vth dir=out}
L 4 100 -180 80 -180 {}
T {vth} 75 -186 0 1 0.2 0.2 {}
T {@symname} -40 225 0 0 0.25 0.25 {}
T {@name} -40 -245 0 0 0.25 0.25 {}
