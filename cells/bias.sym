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
B 5 -102.5 -82.5 -97.5 -77.5 {name=ibias dir=in}
L 4 -100 -80 -80 -80 {}
T {ibias} -75 -86 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=ib_det dir=out}
L 4 100 -160 80 -160 {}
T {ib_det} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ib_pf dir=out}
L 4 100 -120 80 -120 {}
T {ib_pf} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ib_ramp dir=out}
L 4 100 -80 80 -80 {}
T {ib_ramp} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib_ota dir=out}
L 4 100 -40 80 -40 {}
T {ib_ota} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib_otr dir=out}
L 4 100 0 80 0 {}
T {ib_otr} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib_rc dir=out}
L 4 100 40 80 40 {}
T {ib_rc} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 205 0 0 0.25 0.25 {}
T {@name} -40 -225 0 0 0.25 0.25 {}
