v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=vin}
C {ipin.sym} -400 -550 0 0 {name=p4 lab=vth}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ib}
C {opin.sym} -400 -490 0 0 {name=p6 lab=det}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias} -60 -90 0 0 0.3 0.3 {layer=4}
T {100 nA diode} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=cs}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {tail 100 nA} 610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MI l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=da}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=vin}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=cs}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {input pair} 980 -90 0 0 0.3 0.3 {layer=4}
T {16 um2 pair: 0.8 mV sigma} 1130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=db}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=vth}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MNDA l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=da}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=da}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vss}
T {three mirrors} 2020 -90 0 0 0.3 0.3 {layer=4}
T {W/L 0.25 keeps vgs up at 50 nA} 2170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MNOA l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=pa}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=da}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {turns ia towards the pmos mirror} 2690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPDA l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=pa}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pa}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPOA l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=out}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=pa}
C {lab_pin.sym} 540 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vdd}
T {sources ia into out} 610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNDB l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 lab=db}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=db}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNOB l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=db}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l40 lab=vss}
T {sinks ib from out} 1650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MI1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=o1}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=out}
C {lab_pin.sym} 2100 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 200 0 1 {name=l44 lab=vdd}
T {buffer} 2020 110 0 0 0.3 0.3 {layer=4}
T {weak first inverter, near-rail input} 2170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MI1N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l45 lab=o1}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=out}
C {lab_pin.sym} 2620 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=det}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {drives the flip-flop clock} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l53 lab=det}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 540 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l57 lab=det}
C {lab_pin.sym} 1040 430 0 1 {name=l58 lab=vss}
T {estimated wire loads} 980 310 0 0 0.3 0.3 {layer=4}
T {det route to the pulse former} 1130 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1560 430 0 1 {name=l60 lab=vss}
