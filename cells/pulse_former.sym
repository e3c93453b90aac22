v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vdd dir=inout}
L 4 -100 -160 -80 -160 {}
T {vdd} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vss dir=inout}
L 4 -100 -120 -80 -120 {}
T {vss} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vmid dir=in}
L 4 -100 -80 -80 -80 {}
T {vmid} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref dir=in}
L 4 -100 -40 -80 -40 {}
T {vref} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=det dir=in}
L 4 -100 0 -80 0 {}
T {det} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ib dir=in}
L 4 -100 40 -80 40 {}
T {ib} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ib_ramp dir=in}
L 4 -100 80 -80 80 {}
T {ib_ramp} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=vpulse dir=out}
L 4 100 -160 80 -160 {}
T {vpulse} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=pulse dir=out}
L 4 100 -120 80 -120 {}
T {pulse} 75 -126 0 1 0.2 0.2 {}
T {@symname} -40 205 0 0 0.25 0.25 {}
T {@name} -40 -225 0 0 0.25 0.25 {}
