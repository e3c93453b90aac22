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
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=nt}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=nt}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {tail: 1.8 nA from the ib diode, short nmos mirror} 980 -90 0 0 0.3 0.3 {layer=4}
T {short nmos: higher vth at nA} 1130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MTL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=cs}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=nt}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {tail sink, 1:1} 1650 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M1 l=420u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=vpulse}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=vss}
T {bump-linearised nmos pair, matched pair M1/M2} 2020 -90 0 0 0.3 0.3 {layer=4}
T {4200 um2: 0.085 mV pair sigma} 2170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M2 l=420u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=vrate}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=cs}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {matches M1; gate on the follower output} 2690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB1 l=84u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=xb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vpulse}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=cs}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {centre branch, twice the pair W/L} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MB2 l=84u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=vrate}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=xb}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
T {carries no branch current: small} 610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP1D l=70u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=d1}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vdd}
T {path 1: 20:1 pmos division, sources i1/20 into vc, matched pair MP1D/MP1O} 980 110 0 0 0.3 0.3 {layer=4}
T {20x the output W/L at a quarter of its length} 1130 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MP1O l=280u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 1580 200 0 1 {name=l40 lab=vdd}
T {1120 um2 output unit, matched to MP1D} 1650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MP1C l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 2100 230 0 1 {name=l43 lab=vc}
C {lab_pin.sym} 2100 200 0 1 {name=l44 lab=vdd}
T {narrow cascode: little gate-drain leakage into vc} 2170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MP2D l=70u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 2620 230 0 1 {name=l47 lab=d2}
C {lab_pin.sym} 2620 200 0 1 {name=l48 lab=vdd}
T {path 2: same division, sources i2/20 into the turn, matched pair MP2D/MP2O} 2540 110 0 0 0.3 0.3 {layer=4}
T {as MP1D} 2690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2O l=280u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=d2}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=x2}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {as MP1O} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP2C l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l53 lab=x2}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=d2}
C {lab_pin.sym} 540 430 0 1 {name=l55 lab=t2}
C {lab_pin.sym} 540 400 0 1 {name=l56 lab=vdd}
T {as MP1C} 610 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN3D l=700u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l57 lab=t2}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=g3}
C {lab_pin.sym} 1060 430 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 1060 400 0 1 {name=l60 lab=vss}
T {nmos 1:1 turn of i2/20, sinks it from vc, matched pair MN3D/MN3O} 980 310 0 0 0.3 0.3 {layer=4}
T {4200 um2, W/L 1/117: vgs above 0 at fast_hot} 1130 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MN3O l=700u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l61 lab=y3}
C {lab_pin.sym} 1540 400 0 0 {name=l62 lab=g3}
C {lab_pin.sym} 1580 430 0 1 {name=l63 lab=sn}
C {lab_pin.sym} 1580 400 0 1 {name=l64 lab=vss}
T {matched to MN3D} 1650 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MN3C l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l65 lab=vc}
C {lab_pin.sym} 2060 400 0 0 {name=l66 lab=t2}
C {lab_pin.sym} 2100 430 0 1 {name=l67 lab=y3}
C {lab_pin.sym} 2100 400 0 1 {name=l68 lab=vss}
T {long narrow cascode on t2: saturates at fast_hot, small drain edge on vc} 2170 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l70 lab=t2}
C {lab_pin.sym} 2620 430 0 1 {name=l71 lab=g3}
C {lab_pin.sym} 2620 400 0 1 {name=l72 lab=vss}
T {gate buffer: short, high vth, holds t2 one vgs above g3} 2690 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS3 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=g3}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=nt}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {7.2 nA buffer bias} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MSF l=420u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=vpulse}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=vss}
T {turn source one pair-like vgs below the input} 610 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MSS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l81 lab=sn}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=nt}
C {lab_pin.sym} 1060 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l84 lab=vss}
T {1.8 nA bias of MSF} 1130 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MFO l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=vc}
C {lab_pin.sym} 1580 630 0 1 {name=l87 lab=vrate}
C {lab_pin.sym} 1580 600 0 1 {name=l88 lab=vss}
T {output follower: small gate on vc, drives the large gates} 1500 510 0 0 0.3 0.3 {layer=4}
T {narrow 0.15 um2 gate on the capacitor node} 1650 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MSO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l89 lab=vrate}
C {lab_pin.sym} 2060 600 0 0 {name=l90 lab=nt}
C {lab_pin.sym} 2100 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l92 lab=vss}
T {1.8 nA follower bias} 2170 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 600 0 0 {name=C0 model=cap_cmim w=61.5u l=61.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 1 {name=l93 lab=vc}
C {lab_pin.sym} 2600 630 0 1 {name=l94 lab=vss}
T {23 pF on vc, the capacitor node} 2540 510 0 0 0.3 0.3 {layer=4}
T {5.7 pF each: centres tau between 12 and 30 ms} 2690 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C1 model=cap_cmim w=61.5u l=61.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l95 lab=vc}
C {lab_pin.sym} 0 830 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=C2 model=cap_cmim w=61.5u l=61.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l97 lab=vc}
C {lab_pin.sym} 520 830 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=C3 model=cap_cmim w=61.5u l=61.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l99 lab=vc}
C {lab_pin.sym} 1040 830 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=CC3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 1 {name=l101 lab=t2}
C {lab_pin.sym} 1560 830 0 1 {name=l102 lab=vss}
T {2 pF on t2: turn buffer loop stable, pole near 100 Hz} 1650 760 0 0 0.2 0.2 {}
T {Matched pairs: M1/M2 (common centroid, interleaved), MP1D/MP1O and MP2D/MP2O (the two divisions side by side), MN3D/MN3O (interleaved). No dummies are in the schematic; layout dummies are tied off at the array ends.} -400 -360 0 0 0.25 0.25 {layer=4}
