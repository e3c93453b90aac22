v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -850 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=vmid}
C {ipin.sym} -400 -790 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -760 0 0 {name=p5 lab=det}
C {ipin.sym} -400 -730 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -700 0 0 {name=p7 lab=ib_ramp}
C {opin.sym} -400 -670 0 0 {name=p8 lab=vpulse}
C {opin.sym} -400 -640 0 0 {name=p9 lab=pulse}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS0 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vref}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=t9}
T {pulse string, vref to vmid: 10 x 400k, returns 100 nA into vmid} -60 -90 0 0 0.3 0.3 {layer=4}
T {400k unit, same width as the dac units} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RS1 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=t9}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=t8}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RS2 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 lab=t8}
C {lab_pin.sym} 1040 30 0 1 {name=l6 lab=t7}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RS3 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 lab=t7}
C {lab_pin.sym} 1560 30 0 1 {name=l8 lab=t6}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RS4 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l9 lab=t6}
C {lab_pin.sym} 2080 30 0 1 {name=l10 lab=t5}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RS5 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 1 {name=l11 lab=t5}
C {lab_pin.sym} 2600 30 0 1 {name=l12 lab=t4}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RS6 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=t4}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=t3}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RS7 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 1 {name=l15 lab=t3}
C {lab_pin.sym} 520 230 0 1 {name=l16 lab=t2}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RS8 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l17 lab=t2}
C {lab_pin.sym} 1040 230 0 1 {name=l18 lab=vhi}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=RS9 w=0.5u l=777u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 1 {name=l19 lab=vhi}
C {lab_pin.sym} 1560 230 0 1 {name=l20 lab=vmid}
T {vhi = vmid + 40 mV} 1650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 200 0 0 {name=RD0 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 170 0 1 {name=l140 lab=vref}
C {lab_pin.sym} 2080 230 0 1 {name=l141 lab=d8}
T {trip and reset-level divider, 9 x 1M} 2020 110 0 0 0.3 0.3 {layer=4}
T {1M units, 100 nA from vref; equal units set both taps by ratio} 2170 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=RD1 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 1 {name=l142 lab=d8}
C {lab_pin.sym} 2600 230 0 1 {name=l143 lab=d7}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RD2 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l144 lab=d7}
C {lab_pin.sym} 0 430 0 1 {name=l145 lab=d6}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=RD3 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 1 {name=l146 lab=d6}
C {lab_pin.sym} 520 430 0 1 {name=l147 lab=d5}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RD4 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l148 lab=d5}
C {lab_pin.sym} 1040 430 0 1 {name=l149 lab=vtr}
T {vtr = 4/9 vref, the ramp's trip} 1130 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=RD5 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 0 1 {name=l150 lab=vtr}
C {lab_pin.sym} 1560 430 0 1 {name=l151 lab=d3}
C {sg13g2_pr/rppd.sym} 2080 400 0 0 {name=RD6 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 370 0 1 {name=l152 lab=d3}
C {lab_pin.sym} 2080 430 0 1 {name=l153 lab=d2}
C {sg13g2_pr/rppd.sym} 2600 400 0 0 {name=RD7 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 370 0 1 {name=l154 lab=d2}
C {lab_pin.sym} 2600 430 0 1 {name=l155 lab=vrs}
C {sg13g2_pr/rppd.sym} 3120 400 0 0 {name=RD8 w=0.5u l=1.9333m model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 370 0 1 {name=l156 lab=vrs}
C {lab_pin.sym} 3120 430 0 1 {name=l157 lab=vss}
T {vrs = 1/9 vref = 100 mV: reset level above the
follower's 25 mV floor; the swing vtr - vrs stays vref/3} 3210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRD l=20u w=25u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l201 lab=ib_ramp}
C {lab_pin.sym} 20 630 0 1 {name=l202 lab=ib_ramp}
C {lab_pin.sym} 20 600 0 1 {name=l203 lab=vdd}
T {ramp: 2 nA, 1/250 of ib_ramp} -60 510 0 0 0.3 0.3 {layer=4}
T {diode, 25 units of 1u/20u at 20 nA each} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MRO0 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l205 lab=ib_ramp}
C {lab_pin.sym} 540 630 0 1 {name=l206 lab=ro0}
C {lab_pin.sym} 540 600 0 1 {name=l207 lab=vdd}
T {output: 10 units in series, a tenth of a unit: 2 nA} 610 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MRO1 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l208 lab=ro0}
C {lab_pin.sym} 1540 600 0 0 {name=l209 lab=ib_ramp}
C {lab_pin.sym} 1580 630 0 1 {name=l210 lab=ro1}
C {lab_pin.sym} 1580 600 0 1 {name=l211 lab=vdd}
T {10 draws, 0.3% of area; stack ratio within 0.6% over corners} 1650 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MRO2 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l212 lab=ro1}
C {lab_pin.sym} 2060 600 0 0 {name=l213 lab=ib_ramp}
C {lab_pin.sym} 2100 630 0 1 {name=l214 lab=ro2}
C {lab_pin.sym} 2100 600 0 1 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MRO3 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l216 lab=ro2}
C {lab_pin.sym} 2580 600 0 0 {name=l217 lab=ib_ramp}
C {lab_pin.sym} 2620 630 0 1 {name=l218 lab=ro3}
C {lab_pin.sym} 2620 600 0 1 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 600 0 0 {name=MRO4 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 570 0 1 {name=l220 lab=ro3}
C {lab_pin.sym} 3100 600 0 0 {name=l221 lab=ib_ramp}
C {lab_pin.sym} 3140 630 0 1 {name=l222 lab=ro4}
C {lab_pin.sym} 3140 600 0 1 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 800 0 0 {name=MRO5 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 770 0 1 {name=l224 lab=ro4}
C {lab_pin.sym} 3100 800 0 0 {name=l225 lab=ib_ramp}
C {lab_pin.sym} 3140 830 0 1 {name=l226 lab=ro5}
C {lab_pin.sym} 3140 800 0 1 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1000 0 0 {name=MRO6 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 970 0 1 {name=l228 lab=ro5}
C {lab_pin.sym} 3100 1000 0 0 {name=l229 lab=ib_ramp}
C {lab_pin.sym} 3140 1030 0 1 {name=l230 lab=ro6}
C {lab_pin.sym} 3140 1000 0 1 {name=l231 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1200 0 0 {name=MRO7 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1170 0 1 {name=l232 lab=ro6}
C {lab_pin.sym} 3100 1200 0 0 {name=l233 lab=ib_ramp}
C {lab_pin.sym} 3140 1230 0 1 {name=l234 lab=ro7}
C {lab_pin.sym} 3140 1200 0 1 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1400 0 0 {name=MRO8 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1370 0 1 {name=l236 lab=ro7}
C {lab_pin.sym} 3100 1400 0 0 {name=l237 lab=ib_ramp}
C {lab_pin.sym} 3140 1430 0 1 {name=l238 lab=ro8}
C {lab_pin.sym} 3140 1400 0 1 {name=l239 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1600 0 0 {name=MRO9 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1570 0 1 {name=l240 lab=ro8}
C {lab_pin.sym} 3100 1600 0 0 {name=l241 lab=ib_ramp}
C {lab_pin.sym} 3140 1630 0 1 {name=l242 lab=ramp}
C {lab_pin.sym} 3140 1600 0 1 {name=l243 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CR0 model=cap_cmim w=66.90u l=66.90u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l35 lab=ramp}
C {lab_pin.sym} 1040 630 0 1 {name=l36 lab=vss}
T {6.72 pF: 40.2 uVs at typical, centred between the corner limits} 1130 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=ramp}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=pulse_b}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=rs}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=vss}
T {ramp reset T-switch, to vrs} -60 710 0 0 0.3 0.3 {layer=4}
T {minimum length: long lv NMOS leak more; Vgs -0.1 V while off} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MRS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l41 lab=rs}
C {lab_pin.sym} 500 800 0 0 {name=l42 lab=pulse_b}
C {lab_pin.sym} 540 830 0 1 {name=l43 lab=vrs}
C {lab_pin.sym} 540 800 0 1 {name=l44 lab=vss}
T {source at vrs; its leakage comes from the follower} 610 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MFT l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 1060 830 0 1 {name=l47 lab=cf}
C {lab_pin.sym} 1060 800 0 1 {name=l48 lab=vdd}
T {follower: rs held at the ramp while off} 980 710 0 0 0.3 0.3 {layer=4}
T {follower tail 20 nA} 1130 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MFP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l49 lab=cf}
C {lab_pin.sym} 1540 800 0 0 {name=l50 lab=ramp}
C {lab_pin.sym} 1580 830 0 1 {name=l51 lab=fd}
C {lab_pin.sym} 1580 800 0 1 {name=l52 lab=cf}
T {small gate on the ramp, 0.1 pA} 1650 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 800 0 0 {name=MFM l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l53 lab=cf}
C {lab_pin.sym} 2060 800 0 0 {name=l54 lab=rs}
C {lab_pin.sym} 2100 830 0 1 {name=l55 lab=rs}
C {lab_pin.sym} 2100 800 0 1 {name=l56 lab=cf}
T {unity feedback from rs} 2170 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MFD l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l57 lab=fd}
C {lab_pin.sym} 2580 800 0 0 {name=l58 lab=fd}
C {lab_pin.sym} 2620 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2620 800 0 1 {name=l60 lab=vss}
T {mirror load, long for low offset} 2690 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MFO l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 lab=rs}
C {lab_pin.sym} -20 1000 0 0 {name=l62 lab=fd}
C {lab_pin.sym} 20 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPB l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=ib}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {ramp comparator} -60 1110 0 0 0.3 0.3 {layer=4}
T {20 nA diode} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MPT l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 540 1230 0 1 {name=l71 lab=cs}
C {lab_pin.sym} 540 1200 0 1 {name=l72 lab=vdd}
T {tail 20 nA} 610 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MA l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l73 lab=cs}
C {lab_pin.sym} 1020 1200 0 0 {name=l74 lab=vtr}
C {lab_pin.sym} 1060 1230 0 1 {name=l75 lab=o1}
C {lab_pin.sym} 1060 1200 0 1 {name=l76 lab=cs}
T {32 um2 pair: 0.55 mV offset, 0.18% of the swing} 1130 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MB l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l77 lab=cs}
C {lab_pin.sym} 1540 1200 0 0 {name=l78 lab=ramp}
C {lab_pin.sym} 1580 1230 0 1 {name=l79 lab=dn}
C {lab_pin.sym} 1580 1200 0 1 {name=l80 lab=cs}
T {matched to MA} 1650 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MND l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l81 lab=dn}
C {lab_pin.sym} 2060 1200 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 2100 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2100 1200 0 1 {name=l84 lab=vss}
T {W/L 0.1 at 10 nA; 40 um2 for 0.9 mV offset} 2170 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=MNO l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l85 lab=o1}
C {lab_pin.sym} 2580 1200 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 2620 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=l88 lab=vss}
T {matched to MND} 2690 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN2 l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l89 lab=o2}
C {lab_pin.sym} -20 1400 0 0 {name=l90 lab=o1}
C {lab_pin.sym} 20 1430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l92 lab=vss}
T {second stage and clear buffer} -60 1310 0 0 0.3 0.3 {layer=4}
T {second stage: twice MND's W/L at 20 nA} 90 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MP2 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 500 1400 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 540 1430 0 1 {name=l95 lab=o2}
C {lab_pin.sym} 540 1400 0 1 {name=l96 lab=vdd}
T {20 nA load} 610 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MI1P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l98 lab=o2}
C {lab_pin.sym} 1060 1430 0 1 {name=l99 lab=o3}
C {lab_pin.sym} 1060 1400 0 1 {name=l100 lab=vdd}
T {weak inverter on the slow node} 1130 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MI1N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l101 lab=o3}
C {lab_pin.sym} 1540 1400 0 0 {name=l102 lab=o2}
C {lab_pin.sym} 1580 1430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1580 1400 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1400 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2060 1400 0 0 {name=l106 lab=o3}
C {lab_pin.sym} 2100 1430 0 1 {name=l107 lab=clr}
C {lab_pin.sym} 2100 1400 0 1 {name=l108 lab=vdd}
T {clr low from the trip until the ramp is emptied} 2170 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1400 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l109 lab=clr}
C {lab_pin.sym} 2580 1400 0 0 {name=l110 lab=o3}
C {lab_pin.sym} 2620 1430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2620 1400 0 1 {name=l112 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1600 0 0 {name=xset VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1580 0 0 {name=l113 lab=det}
C {lab_pin.sym} -60 1620 0 0 {name=l114 lab=clr}
C {lab_pin.sym} 60 1600 0 1 {name=l115 lab=setb}
T {set-reset latch, reset first} -60 1510 0 0 0.3 0.3 {layer=4}
T {set held off while clr is low} 90 1560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 1600 0 0 {name=xq VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 1580 0 0 {name=l116 lab=setb}
C {lab_pin.sym} 240 1620 0 0 {name=l117 lab=pulse_b}
C {lab_pin.sym} 360 1600 0 1 {name=l244 lab=pulse}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1600 0 0 {name=xqb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1580 0 0 {name=l245 lab=clr}
C {lab_pin.sym} 540 1620 0 0 {name=l246 lab=pulse}
C {lab_pin.sym} 660 1600 0 1 {name=l247 lab=pulse_b}
T {kit cells; only pulse and pulse_b switch} 390 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l118 lab=vpulse}
C {lab_pin.sym} -20 1800 0 0 {name=l119 lab=pulse}
C {lab_pin.sym} 20 1830 0 1 {name=l120 lab=vhi}
C {lab_pin.sym} 20 1800 0 1 {name=l121 lab=vss}
T {output transmission gates} -60 1710 0 0 0.3 0.3 {layer=4}
T {vhi while the pulse is high} 90 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l122 lab=vhi}
C {lab_pin.sym} 500 1800 0 0 {name=l123 lab=pulse_b}
C {lab_pin.sym} 540 1830 0 1 {name=l124 lab=vpulse}
C {lab_pin.sym} 540 1800 0 1 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l126 lab=vpulse}
C {lab_pin.sym} 1020 1800 0 0 {name=l127 lab=pulse_b}
C {lab_pin.sym} 1060 1830 0 1 {name=l128 lab=vmid}
C {lab_pin.sym} 1060 1800 0 1 {name=l129 lab=vss}
T {vmid otherwise} 1130 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l130 lab=vmid}
C {lab_pin.sym} 1540 1800 0 0 {name=l131 lab=pulse}
C {lab_pin.sym} 1580 1830 0 1 {name=l132 lab=vpulse}
C {lab_pin.sym} 1580 1800 0 1 {name=l133 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l134 lab=det}
C {lab_pin.sym} 0 2030 0 1 {name=l135 lab=vss}
T {estimated wire loads} -60 1910 0 0 0.3 0.3 {layer=4}
T {det route from the comparator} 90 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2000 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l136 lab=vpulse}
C {lab_pin.sym} 520 2030 0 1 {name=l137 lab=vss}
T {vpulse route to both filter pairs} 610 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2000 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 1 {name=l138 lab=ramp}
C {lab_pin.sym} 1040 2030 0 1 {name=l139 lab=vss}
