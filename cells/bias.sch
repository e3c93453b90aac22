v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -850 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -790 0 0 {name=p4 lab=ib_det}
C {opin.sym} -400 -760 0 0 {name=p5 lab=ib_pf}
C {opin.sym} -400 -730 0 0 {name=p6 lab=ib_ramp}
C {opin.sym} -400 -700 0 0 {name=p7 lab=ib_ota}
C {opin.sym} -400 -670 0 0 {name=p8 lab=ib_otr}
C {opin.sym} -400 -640 0 0 {name=p9 lab=ib_rc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCI l=4u w=50u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input: cascoded diode of 50 units, 20 nA a unit} -60 -90 0 0 0.3 0.3 {layer=4}
T {cascode diode, 50 units} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MDI l=4u w=50u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=nd}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=nd}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {mirror diode, 50 units of 1u/4u} 610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MDD l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=xd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=nd}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {ib_det: 5 units, 100 nA} 980 -90 0 0 0.3 0.3 {layer=4}
T {5 units} 1130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MCD l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=ib_det}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=xd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {cascode} 1650 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MDP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vss}
T {ib_pf: 1 unit, 20 nA} 2020 -90 0 0 0.3 0.3 {layer=4}
T {1 unit} 2170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MCP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=ib_pf}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDR l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=xr}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {ib_rc: 5 units, 100 nA} -60 110 0 0 0.3 0.3 {layer=4}
T {1 unit} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MCR l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=ib_rc}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=xr}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MCA l=4u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 lab=ib_ramp}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=xa}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vss}
T {ib_ramp: 25 units, 500 nA, divided 250:1 in the pulse former} 980 110 0 0 0.3 0.3 {layer=4}
T {cascode, 25 units} 1130 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MDA l=4u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l37 lab=xa}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=nd}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l40 lab=vss}
T {25 units: 1.1% area sigma; stacked units drift 9% over corners} 1650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MCO l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l77 lab=ib_ota}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=xo}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=vss}
T {ib_ota: 10 units in series, 2 nA} 460 510 0 0 0.3 0.3 {layer=4}
T {cascode, 1 unit} 610 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MDO0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l81 lab=xo}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=nd}
C {lab_pin.sym} 1060 630 0 1 {name=l83 lab=xo0}
C {lab_pin.sym} 1060 600 0 1 {name=l84 lab=vss}
T {series stack divides the unit by 10} 1130 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MDO1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l85 lab=xo0}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=nd}
C {lab_pin.sym} 1580 630 0 1 {name=l87 lab=xo1}
C {lab_pin.sym} 1580 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MDO2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l89 lab=xo1}
C {lab_pin.sym} 2060 600 0 0 {name=l90 lab=nd}
C {lab_pin.sym} 2100 630 0 1 {name=l91 lab=xo2}
C {lab_pin.sym} 2100 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MDO3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l93 lab=xo2}
C {lab_pin.sym} 2580 600 0 0 {name=l94 lab=nd}
C {lab_pin.sym} 2620 630 0 1 {name=l95 lab=xo3}
C {lab_pin.sym} 2620 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MDO4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=xo3}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=nd}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=xo4}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MDO5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l101 lab=xo4}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=nd}
C {lab_pin.sym} 540 830 0 1 {name=l103 lab=xo5}
C {lab_pin.sym} 540 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MDO6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l105 lab=xo5}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=nd}
C {lab_pin.sym} 1060 830 0 1 {name=l107 lab=xo6}
C {lab_pin.sym} 1060 800 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MDO7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l109 lab=xo6}
C {lab_pin.sym} 1540 800 0 0 {name=l110 lab=nd}
C {lab_pin.sym} 1580 830 0 1 {name=l111 lab=xo7}
C {lab_pin.sym} 1580 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MDO8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l113 lab=xo7}
C {lab_pin.sym} 2060 800 0 0 {name=l114 lab=nd}
C {lab_pin.sym} 2100 830 0 1 {name=l115 lab=xo8}
C {lab_pin.sym} 2100 800 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MDO9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l117 lab=xo8}
C {lab_pin.sym} 2580 800 0 0 {name=l118 lab=nd}
C {lab_pin.sym} 2620 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MCT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=ib_otr}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=xt}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {ib_otr: 10 units in series, 2 nA} -60 910 0 0 0.3 0.3 {layer=4}
T {cascode, 1 unit} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MDT0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l125 lab=xt}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=nd}
C {lab_pin.sym} 540 1030 0 1 {name=l127 lab=xt0}
C {lab_pin.sym} 540 1000 0 1 {name=l128 lab=vss}
T {series stack divides the unit by 10} 610 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MDT1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l129 lab=xt0}
C {lab_pin.sym} 1020 1000 0 0 {name=l130 lab=nd}
C {lab_pin.sym} 1060 1030 0 1 {name=l131 lab=xt1}
C {lab_pin.sym} 1060 1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MDT2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l133 lab=xt1}
C {lab_pin.sym} 1540 1000 0 0 {name=l134 lab=nd}
C {lab_pin.sym} 1580 1030 0 1 {name=l135 lab=xt2}
C {lab_pin.sym} 1580 1000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=MDT3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l137 lab=xt2}
C {lab_pin.sym} 2060 1000 0 0 {name=l138 lab=nd}
C {lab_pin.sym} 2100 1030 0 1 {name=l139 lab=xt3}
C {lab_pin.sym} 2100 1000 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=MDT4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l141 lab=xt3}
C {lab_pin.sym} 2580 1000 0 0 {name=l142 lab=nd}
C {lab_pin.sym} 2620 1030 0 1 {name=l143 lab=xt4}
C {lab_pin.sym} 2620 1000 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MDT5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=xt4}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=nd}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=xt5}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MDT6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l149 lab=xt5}
C {lab_pin.sym} 500 1200 0 0 {name=l150 lab=nd}
C {lab_pin.sym} 540 1230 0 1 {name=l151 lab=xt6}
C {lab_pin.sym} 540 1200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MDT7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l153 lab=xt6}
C {lab_pin.sym} 1020 1200 0 0 {name=l154 lab=nd}
C {lab_pin.sym} 1060 1230 0 1 {name=l155 lab=xt7}
C {lab_pin.sym} 1060 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MDT8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l157 lab=xt7}
C {lab_pin.sym} 1540 1200 0 0 {name=l158 lab=nd}
C {lab_pin.sym} 1580 1230 0 1 {name=l159 lab=xt8}
C {lab_pin.sym} 1580 1200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MDT9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l161 lab=xt8}
C {lab_pin.sym} 2060 1200 0 0 {name=l162 lab=nd}
C {lab_pin.sym} 2100 1230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2100 1200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 1200 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 1 {name=l165 lab=ibias}
C {lab_pin.sym} 2600 1230 0 1 {name=l166 lab=vss}
T {estimated wire loads} 2540 1110 0 0 0.3 0.3 {layer=4}
T {ibias pad route} 2690 1160 0 0 0.2 0.2 {}
