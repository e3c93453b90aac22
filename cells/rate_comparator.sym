v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
L 4 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {vss} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vrate dir=in}
L 4 -100 -20 -80 -20 {}
T {vrate} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vtarget dir=in}
L 4 -100 20 -80 20 {}
T {vtarget} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=in}
L 4 -100 60 -80 60 {}
T {ib} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=rate_hi dir=out}
L 4 100 -100 80 -100 {}
T {rate_hi} 75 -106 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -165 0 0 0.25 0.25 {}
