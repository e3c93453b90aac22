v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -930 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -900 0 0 {name=p3 lab=vmid}
C {ipin.sym} -400 -870 0 0 {name=p4 lab=code5}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=code4}
C {ipin.sym} -400 -810 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 -780 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 -750 0 0 {name=p8 lab=code1}
C {ipin.sym} -400 -720 0 0 {name=p9 lab=code0}
C {opin.sym} -400 -690 0 0 {name=p10 lab=vth}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=codeb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {complements} -60 -90 0 0 0.3 0.3 {layer=4}
T {minimum inverter, settles in ns} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=codeb0}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=codeb1}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=code1}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=codeb1}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=code1}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=codeb2}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=code2}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=codeb2}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=code2}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=codeb3}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=code3}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=codeb3}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=code3}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=codeb4}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=code4}
C {lab_pin.sym} 1060 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l37 lab=codeb4}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=code4}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MIP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=codeb5}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=code5}
C {lab_pin.sym} 2100 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MIN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l45 lab=codeb5}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=code5}
C {lab_pin.sym} 2620 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RF0 w=0.5u l=77.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l49 lab=vmid}
C {lab_pin.sym} 0 430 0 1 {name=l50 lab=f1}
T {fine shift: 1, 2 and 4 units from vmid, each shorted while its bit is 0} -60 310 0 0 0.3 0.3 {layer=4}
T {40k unit, 0.5 um wide, as in the string} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=RF1 w=0.5u l=155.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 1 {name=l51 lab=f1}
C {lab_pin.sym} 520 430 0 1 {name=l52 lab=f2}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RF2 w=0.5u l=310.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l53 lab=f2}
C {lab_pin.sym} 1040 430 0 1 {name=l54 lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=SF0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l55 lab=vmid}
C {lab_pin.sym} 1540 400 0 0 {name=l56 lab=codeb0}
C {lab_pin.sym} 1580 430 0 1 {name=l57 lab=f1}
C {lab_pin.sym} 1580 400 0 1 {name=l58 lab=vss}
T {carries the 100 nA string current: 16u keeps the drop under 0.05 LSB at slow_cold} 1650 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=SF1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l59 lab=f1}
C {lab_pin.sym} 2060 400 0 0 {name=l60 lab=codeb1}
C {lab_pin.sym} 2100 430 0 1 {name=l61 lab=f2}
C {lab_pin.sym} 2100 400 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=SF2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l63 lab=f2}
C {lab_pin.sym} 2580 400 0 0 {name=l64 lab=codeb2}
C {lab_pin.sym} 2620 430 0 1 {name=l65 lab=s0}
C {lab_pin.sym} 2620 400 0 1 {name=l66 lab=vss}
T {coarse string: 8 units between taps, tap j = s0 - 32 mV x j} -60 510 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RC0 w=0.5u l=620.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l67 lab=s0}
C {lab_pin.sym} 0 630 0 1 {name=l68 lab=s1}
T {one 8-unit device a step: its two contact heads against the shift's six move a step by about 0.01 LSB} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RC1 w=0.5u l=620.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=s1}
C {lab_pin.sym} 520 630 0 1 {name=l70 lab=s2}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=RC2 w=0.5u l=620.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 1 {name=l71 lab=s2}
C {lab_pin.sym} 1040 630 0 1 {name=l72 lab=s3}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RC3 w=0.5u l=620.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 1 {name=l73 lab=s3}
C {lab_pin.sym} 1560 630 0 1 {name=l74 lab=s4}
C {sg13g2_pr/rppd.sym} 2080 600 0 0 {name=RC4 w=0.5u l=620.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 570 0 1 {name=l75 lab=s4}
C {lab_pin.sym} 2080 630 0 1 {name=l76 lab=s5}
C {sg13g2_pr/rppd.sym} 2600 600 0 0 {name=RC5 w=0.5u l=620.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 570 0 1 {name=l77 lab=s5}
C {lab_pin.sym} 2600 630 0 1 {name=l78 lab=s6}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RC6 w=0.5u l=620.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l79 lab=s6}
C {lab_pin.sym} 0 830 0 1 {name=l80 lab=s7}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RR w=0.5u l=4811.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 1 {name=l81 lab=s7}
C {lab_pin.sym} 520 830 0 1 {name=l82 lab=c0}
T {62 units below tap 7: they only set the string current} 610 760 0 0 0.2 0.2 {}
T {compensation: 1, 2 and 4 units at vss, each shorted while its bit is 1} -60 910 0 0 0.3 0.3 {layer=4}
T {keeps 125 units in the string at every code} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB0 w=0.5u l=77.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l83 lab=c0}
C {lab_pin.sym} 0 1030 0 1 {name=l84 lab=c1}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RB1 w=0.5u l=155.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=c1}
C {lab_pin.sym} 520 1030 0 1 {name=l86 lab=c2}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=RB2 w=0.5u l=310.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 1 {name=l87 lab=c2}
C {lab_pin.sym} 1040 1030 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=SB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l89 lab=c0}
C {lab_pin.sym} 1540 1000 0 0 {name=l90 lab=code0}
C {lab_pin.sym} 1580 1030 0 1 {name=l91 lab=c1}
C {lab_pin.sym} 1580 1000 0 1 {name=l92 lab=vss}
T {near vss: full gate drive} 1650 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=SB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l93 lab=c1}
C {lab_pin.sym} 2060 1000 0 0 {name=l94 lab=code1}
C {lab_pin.sym} 2100 1030 0 1 {name=l95 lab=c2}
C {lab_pin.sym} 2100 1000 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=SB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l97 lab=c2}
C {lab_pin.sym} 2580 1000 0 0 {name=l98 lab=code2}
C {lab_pin.sym} 2620 1030 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2620 1000 0 1 {name=l100 lab=vss}
T {nmos pass tree on the coarse taps, bit 3 at the leaves} -60 1110 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=S3_0L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l101 lab=l3_0}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=codeb3}
C {lab_pin.sym} 20 1230 0 1 {name=l103 lab=s0}
C {lab_pin.sym} 20 1200 0 1 {name=l104 lab=vss}
T {no dc current: nmos alone passes 0.25 to 0.5 V with vgs above 0.58 V} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=S3_0H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l105 lab=l3_0}
C {lab_pin.sym} 500 1200 0 0 {name=l106 lab=code3}
C {lab_pin.sym} 540 1230 0 1 {name=l107 lab=s1}
C {lab_pin.sym} 540 1200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=S3_1L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l109 lab=l3_1}
C {lab_pin.sym} 1020 1200 0 0 {name=l110 lab=codeb3}
C {lab_pin.sym} 1060 1230 0 1 {name=l111 lab=s2}
C {lab_pin.sym} 1060 1200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=S3_1H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l113 lab=l3_1}
C {lab_pin.sym} 1540 1200 0 0 {name=l114 lab=code3}
C {lab_pin.sym} 1580 1230 0 1 {name=l115 lab=s3}
C {lab_pin.sym} 1580 1200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=S3_2L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l117 lab=l3_2}
C {lab_pin.sym} 2060 1200 0 0 {name=l118 lab=codeb3}
C {lab_pin.sym} 2100 1230 0 1 {name=l119 lab=s4}
C {lab_pin.sym} 2100 1200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=S3_2H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l121 lab=l3_2}
C {lab_pin.sym} 2580 1200 0 0 {name=l122 lab=code3}
C {lab_pin.sym} 2620 1230 0 1 {name=l123 lab=s5}
C {lab_pin.sym} 2620 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=S3_3L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l125 lab=l3_3}
C {lab_pin.sym} -20 1400 0 0 {name=l126 lab=codeb3}
C {lab_pin.sym} 20 1430 0 1 {name=l127 lab=s6}
C {lab_pin.sym} 20 1400 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=S3_3H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l129 lab=l3_3}
C {lab_pin.sym} 500 1400 0 0 {name=l130 lab=code3}
C {lab_pin.sym} 540 1430 0 1 {name=l131 lab=s7}
C {lab_pin.sym} 540 1400 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=S4_0L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l133 lab=l4_0}
C {lab_pin.sym} 1020 1400 0 0 {name=l134 lab=codeb4}
C {lab_pin.sym} 1060 1430 0 1 {name=l135 lab=l3_0}
C {lab_pin.sym} 1060 1400 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=S4_0H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l137 lab=l4_0}
C {lab_pin.sym} 1540 1400 0 0 {name=l138 lab=code4}
C {lab_pin.sym} 1580 1430 0 1 {name=l139 lab=l3_1}
C {lab_pin.sym} 1580 1400 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=S4_1L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l141 lab=l4_1}
C {lab_pin.sym} 2060 1400 0 0 {name=l142 lab=codeb4}
C {lab_pin.sym} 2100 1430 0 1 {name=l143 lab=l3_2}
C {lab_pin.sym} 2100 1400 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=S4_1H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l145 lab=l4_1}
C {lab_pin.sym} 2580 1400 0 0 {name=l146 lab=code4}
C {lab_pin.sym} 2620 1430 0 1 {name=l147 lab=l3_3}
C {lab_pin.sym} 2620 1400 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=S5_0L l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l149 lab=vth}
C {lab_pin.sym} -20 1600 0 0 {name=l150 lab=codeb5}
C {lab_pin.sym} 20 1630 0 1 {name=l151 lab=l4_0}
C {lab_pin.sym} 20 1600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=S5_0H l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l153 lab=vth}
C {lab_pin.sym} 500 1600 0 0 {name=l154 lab=code5}
C {lab_pin.sym} 540 1630 0 1 {name=l155 lab=l4_1}
C {lab_pin.sym} 540 1600 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l157 lab=vth}
C {lab_pin.sym} 0 1830 0 1 {name=l158 lab=vss}
T {estimated wire load} -60 1710 0 0 0.3 0.3 {layer=4}
T {vth route to the detection comparator} 90 1760 0 0 0.2 0.2 {}
