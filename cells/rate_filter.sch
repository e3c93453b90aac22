v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=vpulse}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=ib}
C {opin.sym} -400 -440 0 0 {name=p5 lab=vrate}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=20u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail: ib diode of 10 units, 9 units to the nmos tail diode} -60 -90 0 0 0.3 0.3 {layer=4}
T {10 units of 1u/20u carry ib} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPT l=20u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=nt}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {0.9 ib centres tau at 20 ms between the corners} 610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=nt}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=nt}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {short nmos: higher vth at nA} 1130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MTL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=cs}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=nt}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {tail sink, 1:1} 1650 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M1 l=50u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=vpulse}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vss}
T {bump-linearised nmos pair, narrow and long} 2020 -90 0 0 0.3 0.3 {layer=4}
T {200 um2; narrow: gate-edge tunnelling scales with W} 2170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M2 l=50u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=vrate}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=cs}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {200 um2, on vrate} 2690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB1 l=50u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=xb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vpulse}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=cs}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {centre branch, twice the outer W/L} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MB2 l=50u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=vrate}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=xb}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
T {centre branch, twice the outer W/L} 610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP1D l=20u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=d1}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 1060 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vdd}
T {path 1: 20:1 pmos division, sources i1/20} 980 110 0 0 0.3 0.3 {layer=4}
T {20 fingers of the output unit} 1130 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MP1O l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l37 lab=vrate}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 1580 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1580 200 0 1 {name=l40 lab=vdd}
T {one 0.5u/20u unit} 1650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MP2D l=20u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 2100 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 200 0 1 {name=l44 lab=vdd}
T {path 2: pmos turn at full current, 20:1 nmos division, sinks i2/20} 2020 110 0 0 0.3 0.3 {layer=4}
T {same as the path 1 diode} 2170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MP2O l=20u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 2620 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2620 200 0 1 {name=l48 lab=vdd}
T {1:1 turn} 2690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN2D0 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=n2}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=q0}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {ten short devices in series: high vth, 20 fingers each} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN2O0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l53 lab=vrate}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 540 430 0 1 {name=l55 lab=s0}
C {lab_pin.sym} 540 400 0 1 {name=l56 lab=vss}
T {one finger of each diode device; ten in series for output resistance} 610 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN2D1 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l57 lab=q0}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 1060 430 0 1 {name=l59 lab=q1}
C {lab_pin.sym} 1060 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MN2O1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l61 lab=s0}
C {lab_pin.sym} 1540 400 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 1580 430 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 1580 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MN2D2 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l65 lab=q1}
C {lab_pin.sym} 2060 400 0 0 {name=l66 lab=n2}
C {lab_pin.sym} 2100 430 0 1 {name=l67 lab=q2}
C {lab_pin.sym} 2100 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MN2O2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l69 lab=s1}
C {lab_pin.sym} 2580 400 0 0 {name=l70 lab=n2}
C {lab_pin.sym} 2620 430 0 1 {name=l71 lab=s2}
C {lab_pin.sym} 2620 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2D3 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=q2}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=n2}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=q3}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MN2O3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l77 lab=s2}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=n2}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=s3}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MN2D4 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l81 lab=q3}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=n2}
C {lab_pin.sym} 1060 630 0 1 {name=l83 lab=q4}
C {lab_pin.sym} 1060 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MN2O4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l85 lab=s3}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 1580 630 0 1 {name=l87 lab=s4}
C {lab_pin.sym} 1580 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MN2D5 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l89 lab=q4}
C {lab_pin.sym} 2060 600 0 0 {name=l90 lab=n2}
C {lab_pin.sym} 2100 630 0 1 {name=l91 lab=q5}
C {lab_pin.sym} 2100 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MN2O5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l93 lab=s4}
C {lab_pin.sym} 2580 600 0 0 {name=l94 lab=n2}
C {lab_pin.sym} 2620 630 0 1 {name=l95 lab=s5}
C {lab_pin.sym} 2620 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN2D6 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=q5}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=n2}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=q6}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MN2O6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l101 lab=s5}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 540 830 0 1 {name=l103 lab=s6}
C {lab_pin.sym} 540 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MN2D7 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l105 lab=q6}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 1060 830 0 1 {name=l107 lab=q7}
C {lab_pin.sym} 1060 800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MN2O7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l109 lab=s6}
C {lab_pin.sym} 1540 800 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 1580 830 0 1 {name=l111 lab=s7}
C {lab_pin.sym} 1580 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MN2D8 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l113 lab=q7}
C {lab_pin.sym} 2060 800 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 2100 830 0 1 {name=l115 lab=q8}
C {lab_pin.sym} 2100 800 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MN2O8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l117 lab=s7}
C {lab_pin.sym} 2580 800 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 2620 830 0 1 {name=l119 lab=s8}
C {lab_pin.sym} 2620 800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN2D9 l=0.13u w=3u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=q8}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=n2}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MN2O9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l125 lab=s8}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=n2}
C {lab_pin.sym} 540 1030 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=C0 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l129 lab=vrate}
C {lab_pin.sym} 1040 1030 0 1 {name=l130 lab=vss}
T {20 pF} 980 910 0 0 0.3 0.3 {layer=4}
T {5 pF each, 1.5 fF/um2} 1130 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1000 0 0 {name=C1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 970 0 1 {name=l131 lab=vrate}
C {lab_pin.sym} 1560 1030 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 1000 0 0 {name=C2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 970 0 1 {name=l133 lab=vrate}
C {lab_pin.sym} 2080 1030 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 1000 0 0 {name=C3 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 970 0 1 {name=l135 lab=vrate}
C {lab_pin.sym} 2600 1030 0 1 {name=l136 lab=vss}
