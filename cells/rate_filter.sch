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
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MP1C l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 2100 230 0 1 {name=l43 lab=vc}
C {lab_pin.sym} 2100 200 0 1 {name=l44 lab=vdd}
T {0.15u/4u: narrow drain on vc, 2.8 mV sigma} 2170 160 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP2C l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l53 lab=x2}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=vcp}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MSF l=420u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l77 lab=vcp}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=vpulse}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=vss}
T {turn source below the input; 0.3u wide lowers sn, gives MN3C room at fast_hot} 610 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MFO l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l86 lab=vc}
C {lab_pin.sym} 1580 630 0 1 {name=l87 lab=vrate}
C {lab_pin.sym} 1580 600 0 1 {name=l88 lab=vss}
T {output follower: small gate on vc, drives the large gates} 1500 510 0 0 0.3 0.3 {layer=4}
T {5 um2 gate: 1.7 mV sigma, vc 80 mV higher at fast_hot than 0.15u/1u} 1650 560 0 0 0.2 0.2 {}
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
T {tail: nmos diode of the tail, ten short devices in series} -60 910 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNT0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l200 lab=nt}
C {lab_pin.sym} -20 1000 0 0 {name=l201 lab=nt}
C {lab_pin.sym} 20 1030 0 1 {name=l202 lab=mnt_1}
C {lab_pin.sym} 20 1000 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MNT1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l204 lab=mnt_1}
C {lab_pin.sym} 240 1000 0 0 {name=l205 lab=nt}
C {lab_pin.sym} 280 1030 0 1 {name=l206 lab=mnt_2}
C {lab_pin.sym} 280 1000 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNT2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l208 lab=mnt_2}
C {lab_pin.sym} 500 1000 0 0 {name=l209 lab=nt}
C {lab_pin.sym} 540 1030 0 1 {name=l210 lab=mnt_3}
C {lab_pin.sym} 540 1000 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MNT3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l212 lab=mnt_3}
C {lab_pin.sym} 760 1000 0 0 {name=l213 lab=nt}
C {lab_pin.sym} 800 1030 0 1 {name=l214 lab=mnt_4}
C {lab_pin.sym} 800 1000 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MNT4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l216 lab=mnt_4}
C {lab_pin.sym} 1020 1000 0 0 {name=l217 lab=nt}
C {lab_pin.sym} 1060 1030 0 1 {name=l218 lab=mnt_5}
C {lab_pin.sym} 1060 1000 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MNT5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l220 lab=mnt_5}
C {lab_pin.sym} 1280 1000 0 0 {name=l221 lab=nt}
C {lab_pin.sym} 1320 1030 0 1 {name=l222 lab=mnt_6}
C {lab_pin.sym} 1320 1000 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MNT6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l224 lab=mnt_6}
C {lab_pin.sym} 1540 1000 0 0 {name=l225 lab=nt}
C {lab_pin.sym} 1580 1030 0 1 {name=l226 lab=mnt_7}
C {lab_pin.sym} 1580 1000 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1000 0 0 {name=MNT7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l228 lab=mnt_7}
C {lab_pin.sym} 1800 1000 0 0 {name=l229 lab=nt}
C {lab_pin.sym} 1840 1030 0 1 {name=l230 lab=mnt_8}
C {lab_pin.sym} 1840 1000 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=MNT8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l232 lab=mnt_8}
C {lab_pin.sym} 2060 1000 0 0 {name=l233 lab=nt}
C {lab_pin.sym} 2100 1030 0 1 {name=l234 lab=mnt_9}
C {lab_pin.sym} 2100 1000 0 1 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1000 0 0 {name=MNT9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 970 0 1 {name=l236 lab=mnt_9}
C {lab_pin.sym} 2320 1000 0 0 {name=l237 lab=nt}
C {lab_pin.sym} 2360 1030 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 2360 1000 0 1 {name=l239 lab=vss}
T {ten 1.5u/0.13u in series: 2.8 mV sigma; short gates keep nt at 0.16 to 0.37 V} 2600 960 0 0 0.2 0.2 {}
T {tail sink, 1.2 times MNT} -60 1110 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MTL0 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l240 lab=cs}
C {lab_pin.sym} -20 1200 0 0 {name=l241 lab=nt}
C {lab_pin.sym} 20 1230 0 1 {name=l242 lab=mtl_1}
C {lab_pin.sym} 20 1200 0 1 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MTL1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l244 lab=mtl_1}
C {lab_pin.sym} 240 1200 0 0 {name=l245 lab=nt}
C {lab_pin.sym} 280 1230 0 1 {name=l246 lab=mtl_2}
C {lab_pin.sym} 280 1200 0 1 {name=l247 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MTL2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l248 lab=mtl_2}
C {lab_pin.sym} 500 1200 0 0 {name=l249 lab=nt}
C {lab_pin.sym} 540 1230 0 1 {name=l250 lab=mtl_3}
C {lab_pin.sym} 540 1200 0 1 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MTL3 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l252 lab=mtl_3}
C {lab_pin.sym} 760 1200 0 0 {name=l253 lab=nt}
C {lab_pin.sym} 800 1230 0 1 {name=l254 lab=mtl_4}
C {lab_pin.sym} 800 1200 0 1 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MTL4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l256 lab=mtl_4}
C {lab_pin.sym} 1020 1200 0 0 {name=l257 lab=nt}
C {lab_pin.sym} 1060 1230 0 1 {name=l258 lab=mtl_5}
C {lab_pin.sym} 1060 1200 0 1 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MTL5 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l260 lab=mtl_5}
C {lab_pin.sym} 1280 1200 0 0 {name=l261 lab=nt}
C {lab_pin.sym} 1320 1230 0 1 {name=l262 lab=mtl_6}
C {lab_pin.sym} 1320 1200 0 1 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MTL6 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l264 lab=mtl_6}
C {lab_pin.sym} 1540 1200 0 0 {name=l265 lab=nt}
C {lab_pin.sym} 1580 1230 0 1 {name=l266 lab=mtl_7}
C {lab_pin.sym} 1580 1200 0 1 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MTL7 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l268 lab=mtl_7}
C {lab_pin.sym} 1800 1200 0 0 {name=l269 lab=nt}
C {lab_pin.sym} 1840 1230 0 1 {name=l270 lab=mtl_8}
C {lab_pin.sym} 1840 1200 0 1 {name=l271 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MTL8 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l272 lab=mtl_8}
C {lab_pin.sym} 2060 1200 0 0 {name=l273 lab=nt}
C {lab_pin.sym} 2100 1230 0 1 {name=l274 lab=mtl_9}
C {lab_pin.sym} 2100 1200 0 1 {name=l275 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1200 0 0 {name=MTL9 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1170 0 1 {name=l276 lab=mtl_9}
C {lab_pin.sym} 2320 1200 0 0 {name=l277 lab=nt}
C {lab_pin.sym} 2360 1230 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 2360 1200 0 1 {name=l279 lab=vss}
T {ten 1.8u/0.13u, 1.2 times MNT: 2.21 nA at typical, 2.10 to 2.55 nA over corners} 2600 1160 0 0 0.2 0.2 {}
T {turn buffer bias} -60 1310 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MS30 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l280 lab=g3}
C {lab_pin.sym} -20 1400 0 0 {name=l281 lab=nt}
C {lab_pin.sym} 20 1430 0 1 {name=l282 lab=ms3_1}
C {lab_pin.sym} 20 1400 0 1 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MS31 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l284 lab=ms3_1}
C {lab_pin.sym} 240 1400 0 0 {name=l285 lab=nt}
C {lab_pin.sym} 280 1430 0 1 {name=l286 lab=ms3_2}
C {lab_pin.sym} 280 1400 0 1 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MS32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l288 lab=ms3_2}
C {lab_pin.sym} 500 1400 0 0 {name=l289 lab=nt}
C {lab_pin.sym} 540 1430 0 1 {name=l290 lab=ms3_3}
C {lab_pin.sym} 540 1400 0 1 {name=l291 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MS33 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l292 lab=ms3_3}
C {lab_pin.sym} 760 1400 0 0 {name=l293 lab=nt}
C {lab_pin.sym} 800 1430 0 1 {name=l294 lab=ms3_4}
C {lab_pin.sym} 800 1400 0 1 {name=l295 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MS34 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l296 lab=ms3_4}
C {lab_pin.sym} 1020 1400 0 0 {name=l297 lab=nt}
C {lab_pin.sym} 1060 1430 0 1 {name=l298 lab=ms3_5}
C {lab_pin.sym} 1060 1400 0 1 {name=l299 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MS35 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l300 lab=ms3_5}
C {lab_pin.sym} 1280 1400 0 0 {name=l301 lab=nt}
C {lab_pin.sym} 1320 1430 0 1 {name=l302 lab=ms3_6}
C {lab_pin.sym} 1320 1400 0 1 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MS36 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l304 lab=ms3_6}
C {lab_pin.sym} 1540 1400 0 0 {name=l305 lab=nt}
C {lab_pin.sym} 1580 1430 0 1 {name=l306 lab=ms3_7}
C {lab_pin.sym} 1580 1400 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MS37 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 1 {name=l308 lab=ms3_7}
C {lab_pin.sym} 1800 1400 0 0 {name=l309 lab=nt}
C {lab_pin.sym} 1840 1430 0 1 {name=l310 lab=ms3_8}
C {lab_pin.sym} 1840 1400 0 1 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1400 0 0 {name=MS38 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l312 lab=ms3_8}
C {lab_pin.sym} 2060 1400 0 0 {name=l313 lab=nt}
C {lab_pin.sym} 2100 1430 0 1 {name=l314 lab=ms3_9}
C {lab_pin.sym} 2100 1400 0 1 {name=l315 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1400 0 0 {name=MS39 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1370 0 1 {name=l316 lab=ms3_9}
C {lab_pin.sym} 2320 1400 0 0 {name=l317 lab=nt}
C {lab_pin.sym} 2360 1430 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 2360 1400 0 1 {name=l319 lab=vss}
T {ten 6u/0.13u, four times MNT: the turn buffer's bias} 2600 1360 0 0 0.2 0.2 {}
T {turn source bias} -60 1510 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSS0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l320 lab=sn}
C {lab_pin.sym} -20 1600 0 0 {name=l321 lab=nt}
C {lab_pin.sym} 20 1630 0 1 {name=l322 lab=mss_1}
C {lab_pin.sym} 20 1600 0 1 {name=l323 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MSS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l324 lab=mss_1}
C {lab_pin.sym} 240 1600 0 0 {name=l325 lab=nt}
C {lab_pin.sym} 280 1630 0 1 {name=l326 lab=mss_2}
C {lab_pin.sym} 280 1600 0 1 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MSS2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l328 lab=mss_2}
C {lab_pin.sym} 500 1600 0 0 {name=l329 lab=nt}
C {lab_pin.sym} 540 1630 0 1 {name=l330 lab=mss_3}
C {lab_pin.sym} 540 1600 0 1 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MSS3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l332 lab=mss_3}
C {lab_pin.sym} 760 1600 0 0 {name=l333 lab=nt}
C {lab_pin.sym} 800 1630 0 1 {name=l334 lab=mss_4}
C {lab_pin.sym} 800 1600 0 1 {name=l335 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MSS4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l336 lab=mss_4}
C {lab_pin.sym} 1020 1600 0 0 {name=l337 lab=nt}
C {lab_pin.sym} 1060 1630 0 1 {name=l338 lab=mss_5}
C {lab_pin.sym} 1060 1600 0 1 {name=l339 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MSS5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l340 lab=mss_5}
C {lab_pin.sym} 1280 1600 0 0 {name=l341 lab=nt}
C {lab_pin.sym} 1320 1630 0 1 {name=l342 lab=mss_6}
C {lab_pin.sym} 1320 1600 0 1 {name=l343 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=MSS6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l344 lab=mss_6}
C {lab_pin.sym} 1540 1600 0 0 {name=l345 lab=nt}
C {lab_pin.sym} 1580 1630 0 1 {name=l346 lab=mss_7}
C {lab_pin.sym} 1580 1600 0 1 {name=l347 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1600 0 0 {name=MSS7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l348 lab=mss_7}
C {lab_pin.sym} 1800 1600 0 0 {name=l349 lab=nt}
C {lab_pin.sym} 1840 1630 0 1 {name=l350 lab=mss_8}
C {lab_pin.sym} 1840 1600 0 1 {name=l351 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1600 0 0 {name=MSS8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l352 lab=mss_8}
C {lab_pin.sym} 2060 1600 0 0 {name=l353 lab=nt}
C {lab_pin.sym} 2100 1630 0 1 {name=l354 lab=mss_9}
C {lab_pin.sym} 2100 1600 0 1 {name=l355 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1600 0 0 {name=MSS9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1570 0 1 {name=l356 lab=mss_9}
C {lab_pin.sym} 2320 1600 0 0 {name=l357 lab=nt}
C {lab_pin.sym} 2360 1630 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 2360 1600 0 1 {name=l359 lab=vss}
T {ten 1.5u/0.13u, as MNT: bias of MSF and of the cascode gate diode} 2600 1560 0 0 0.2 0.2 {}
T {output follower bias} -60 1710 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSO0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l360 lab=vrate}
C {lab_pin.sym} -20 1800 0 0 {name=l361 lab=nt}
C {lab_pin.sym} 20 1830 0 1 {name=l362 lab=mso_1}
C {lab_pin.sym} 20 1800 0 1 {name=l363 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MSO1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l364 lab=mso_1}
C {lab_pin.sym} 240 1800 0 0 {name=l365 lab=nt}
C {lab_pin.sym} 280 1830 0 1 {name=l366 lab=mso_2}
C {lab_pin.sym} 280 1800 0 1 {name=l367 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MSO2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l368 lab=mso_2}
C {lab_pin.sym} 500 1800 0 0 {name=l369 lab=nt}
C {lab_pin.sym} 540 1830 0 1 {name=l370 lab=mso_3}
C {lab_pin.sym} 540 1800 0 1 {name=l371 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MSO3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l372 lab=mso_3}
C {lab_pin.sym} 760 1800 0 0 {name=l373 lab=nt}
C {lab_pin.sym} 800 1830 0 1 {name=l374 lab=mso_4}
C {lab_pin.sym} 800 1800 0 1 {name=l375 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MSO4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l376 lab=mso_4}
C {lab_pin.sym} 1020 1800 0 0 {name=l377 lab=nt}
C {lab_pin.sym} 1060 1830 0 1 {name=l378 lab=mso_5}
C {lab_pin.sym} 1060 1800 0 1 {name=l379 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MSO5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l380 lab=mso_5}
C {lab_pin.sym} 1280 1800 0 0 {name=l381 lab=nt}
C {lab_pin.sym} 1320 1830 0 1 {name=l382 lab=mso_6}
C {lab_pin.sym} 1320 1800 0 1 {name=l383 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MSO6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l384 lab=mso_6}
C {lab_pin.sym} 1540 1800 0 0 {name=l385 lab=nt}
C {lab_pin.sym} 1580 1830 0 1 {name=l386 lab=mso_7}
C {lab_pin.sym} 1580 1800 0 1 {name=l387 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MSO7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 1 {name=l388 lab=mso_7}
C {lab_pin.sym} 1800 1800 0 0 {name=l389 lab=nt}
C {lab_pin.sym} 1840 1830 0 1 {name=l390 lab=mso_8}
C {lab_pin.sym} 1840 1800 0 1 {name=l391 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MSO8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l392 lab=mso_8}
C {lab_pin.sym} 2060 1800 0 0 {name=l393 lab=nt}
C {lab_pin.sym} 2100 1830 0 1 {name=l394 lab=mso_9}
C {lab_pin.sym} 2100 1800 0 1 {name=l395 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1800 0 0 {name=MSO9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1770 0 1 {name=l396 lab=mso_9}
C {lab_pin.sym} 2320 1800 0 0 {name=l397 lab=nt}
C {lab_pin.sym} 2360 1830 0 1 {name=l398 lab=vss}
C {lab_pin.sym} 2360 1800 0 1 {name=l399 lab=vss}
T {ten 3u/0.13u, twice MNT: raises vc at fast_hot} 2600 1760 0 0 0.2 0.2 {}
T {turn gate buffer} -60 1910 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MF30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l400 lab=mfd}
C {lab_pin.sym} -20 2000 0 0 {name=l401 lab=t2}
C {lab_pin.sym} 20 2030 0 1 {name=l402 lab=mf3_1}
C {lab_pin.sym} 20 2000 0 1 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=MF31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 1 {name=l404 lab=mf3_1}
C {lab_pin.sym} 240 2000 0 0 {name=l405 lab=t2}
C {lab_pin.sym} 280 2030 0 1 {name=l406 lab=mf3_2}
C {lab_pin.sym} 280 2000 0 1 {name=l407 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MF32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l408 lab=mf3_2}
C {lab_pin.sym} 500 2000 0 0 {name=l409 lab=t2}
C {lab_pin.sym} 540 2030 0 1 {name=l410 lab=mf3_3}
C {lab_pin.sym} 540 2000 0 1 {name=l411 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2000 0 0 {name=MF33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l412 lab=mf3_3}
C {lab_pin.sym} 760 2000 0 0 {name=l413 lab=t2}
C {lab_pin.sym} 800 2030 0 1 {name=l414 lab=mf3_4}
C {lab_pin.sym} 800 2000 0 1 {name=l415 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MF34 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l416 lab=mf3_4}
C {lab_pin.sym} 1020 2000 0 0 {name=l417 lab=t2}
C {lab_pin.sym} 1060 2030 0 1 {name=l418 lab=mf3_5}
C {lab_pin.sym} 1060 2000 0 1 {name=l419 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MF35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l420 lab=mf3_5}
C {lab_pin.sym} 1280 2000 0 0 {name=l421 lab=t2}
C {lab_pin.sym} 1320 2030 0 1 {name=l422 lab=mf3_6}
C {lab_pin.sym} 1320 2000 0 1 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MF36 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l424 lab=mf3_6}
C {lab_pin.sym} 1540 2000 0 0 {name=l425 lab=t2}
C {lab_pin.sym} 1580 2030 0 1 {name=l426 lab=mf3_7}
C {lab_pin.sym} 1580 2000 0 1 {name=l427 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2000 0 0 {name=MF37 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 1 {name=l428 lab=mf3_7}
C {lab_pin.sym} 1800 2000 0 0 {name=l429 lab=t2}
C {lab_pin.sym} 1840 2030 0 1 {name=l430 lab=mf3_8}
C {lab_pin.sym} 1840 2000 0 1 {name=l431 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2000 0 0 {name=MF38 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 1 {name=l432 lab=mf3_8}
C {lab_pin.sym} 2060 2000 0 0 {name=l433 lab=t2}
C {lab_pin.sym} 2100 2030 0 1 {name=l434 lab=mf3_9}
C {lab_pin.sym} 2100 2000 0 1 {name=l435 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2000 0 0 {name=MF39 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1970 0 1 {name=l436 lab=mf3_9}
C {lab_pin.sym} 2320 2000 0 0 {name=l437 lab=t2}
C {lab_pin.sym} 2360 2030 0 1 {name=l438 lab=g3}
C {lab_pin.sym} 2360 2000 0 1 {name=l439 lab=vss}
T {ten 3u/0.13u in series: hold t2 one vgs above g3, low enough for MN3C at fast_hot} 2600 1960 0 0 0.2 0.2 {}
T {cascode gate bias: pmos diode on the MSF branch} 2020 710 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=MPCB l=60u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 830 0 1 {name=l440 lab=vcp}
C {lab_pin.sym} 2060 800 0 0 {name=l441 lab=vcp}
C {lab_pin.sym} 2100 770 0 1 {name=l442 lab=vdd}
C {lab_pin.sym} 2100 800 0 1 {name=l443 lab=vdd}
T {0.15u/60u diode at MSF's current: division outputs keep 180 mV at slow_cold} 2170 760 0 0 0.2 0.2 {}
T {Matched pairs: M1/M2 (common centroid, interleaved), MP1D/MP1O and MP2D/MP2O (the two divisions side by side), MN3D/MN3O (interleaved). No dummies are in the schematic; layout dummies are tied off at the array ends.} -400 -360 0 0 0.25 0.25 {layer=4}
T {turn buffer drain diode} 2540 710 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=MPF l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 830 0 1 {name=l444 lab=mfd}
C {lab_pin.sym} 2580 800 0 0 {name=l445 lab=mfd}
C {lab_pin.sym} 2620 770 0 1 {name=l446 lab=vdd}
C {lab_pin.sym} 2620 800 0 1 {name=l447 lab=vdd}
T {holds MF3's drain 0.3 V below vdd: its drain-gate tunnelling into t2 is 2 pA at fast_hot from vdd} 2690 760 0 0 0.2 0.2 {}
