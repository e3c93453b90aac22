v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {vdd} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vpulse dir=in}
L 4 -100 0 -80 0 {}
T {vpulse} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ib dir=in}
L 4 -100 40 -80 40 {}
T {ib} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vrate dir=out}
L 4 100 -80 80 -80 {}
T {vrate} 75 -86 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -145 0 0 0.25 0.25 {}
