v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=vrate}
C {ipin.sym} -400 -550 0 0 {name=p4 lab=vtarget}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ib}
C {opin.sym} -400 -490 0 0 {name=p6 lab=rate_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=10u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias} -60 -90 0 0 0.3 0.3 {layer=4}
T {ib diode, 100 nA: load gate current under 1% of the branch} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPT l=10u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=cs}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {tail 100 nA, 1:1 with the diode} 610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2 l=10u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=o2}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {second-stage load 100 nA} 1130 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MA l=44u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=vrate}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=cs}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=cs}
T {input pair, matched pair MA/MB} 1500 -90 0 0 0.3 0.3 {layer=4}
T {880 um2: 0.105 mV pair sigma; on the follower outputs} 1650 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MB l=44u w=20.09u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=dn}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=vtarget}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=cs}
T {0.45 % wider: a 0.146 mV trim by design; the bench trips measure -0.03 to -0.06 mV} 2170 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MND l=150u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=dn}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 2620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=vss}
T {mirror load, matched pair MND/MNO} 2540 -90 0 0 0.3 0.3 {layer=4}
T {300 um2: gate leakage, not area, bounds it (2760 um2 tripped 3.3 mV off at fast_hot)} 2690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNO l=150u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=o1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {matches the diode} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN2 l=150u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=o2}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
T {second stage} 460 110 0 0 0.3 0.3 {layer=4}
T {twice MNO: same vgs at 100 nA, and the gate leakage of MND and MNO on o1 too} 610 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MI1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l33 lab=o3}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 1060 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vdd}
T {buffer} 980 110 0 0 0.3 0.3 {layer=4}
T {weak first inverter, little crowbar current} 1130 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MI1N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l37 lab=o3}
C {lab_pin.sym} 1540 200 0 0 {name=l38 lab=o2}
C {lab_pin.sym} 1580 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l41 lab=rate_hi}
C {lab_pin.sym} 2060 200 0 0 {name=l42 lab=o3}
C {lab_pin.sym} 2100 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 200 0 1 {name=l44 lab=vdd}
T {drives the logic buffer} 2170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l45 lab=rate_hi}
C {lab_pin.sym} 2580 200 0 0 {name=l46 lab=o3}
C {lab_pin.sym} 2620 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l49 lab=rate_hi}
C {lab_pin.sym} 0 430 0 1 {name=l50 lab=vss}
T {estimated wire loads} -60 310 0 0 0.3 0.3 {layer=4}
T {rate_hi route to the logic buffer} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l51 lab=o2}
C {lab_pin.sym} 520 430 0 1 {name=l52 lab=vss}
