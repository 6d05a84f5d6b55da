v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=vbdac}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=code6}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=code5}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=code4}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=code3}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=code2}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=code1}
C {ipin.sym} -600 -420 0 0 {name=p10 lab=code0}
C {opin.sym} -600 -400 0 0 {name=p11 lab=iout}
T {unit sinks} -200 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU6[63:0] l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbdac}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=source6}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2u x 32u, 64 um2 a unit. About a third of a unit's channel charge leaves through its drain when the bit switches, and at 8 nA that charge grows with L squared, so 32u takes the kick on the drain from 4.3 fC a unit at 64u to 1.3 fC. Units of 2u x 16u (0.5 fC) had 0.29 LSB of DNL sigma at the MSB step, so the unit keeps 64 um2 with twice the width, at the cost of 0.25 pF on the drain in place of 0.13 pF} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MU5[31:0] l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=iout}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbdac}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=source5}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {32 units} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MU4[15:0] l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=iout}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbdac}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=source4}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {16 units} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MU3[7:0] l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=iout}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbdac}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=source3}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {8 units} 1180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MU2[3:0] l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=iout}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbdac}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=source2}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {4 units} 1580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MU1[1:0] l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=iout}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbdac}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=source1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {2 units} 1980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MU0 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=iout}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=vbdac}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=source0}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {one unit} 2380 50 0 0 0.15 0.15 {}
T {source switches} -200 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS6 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=source6}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=code6_t}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vss}
T {0.25 um of width a unit, so every bit drops the same few tens of uV. At 0.5 um long an off switch leaks little at 85 C} -20 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MSP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=source6}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=code6_t}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=vdd}
T {lifts the sources of an off bit to vdd, so its units are cut off from both ends and leak nothing into the drain} 180 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MS5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=source5}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=code5_t}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vss}
T {0.25 um a unit, as bit 6} 380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MSP5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=source5}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=code5_t}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=vdd}
T {as bit 6} 580 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l45 lab=source4}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=code4_t}
C {lab_pin.sym} 820 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l48 lab=vss}
T {0.25 um a unit, as bit 6} 780 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MSP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l49 lab=source4}
C {lab_pin.sym} 980 300 0 0 {name=l50 lab=code4_t}
C {lab_pin.sym} 1020 330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 300 0 1 {name=l52 lab=vdd}
T {as bit 6} 980 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=source3}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=code3_t}
C {lab_pin.sym} 1220 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l56 lab=vss}
T {0.25 um a unit, as bit 6} 1180 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MSP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l57 lab=source3}
C {lab_pin.sym} 1380 300 0 0 {name=l58 lab=code3_t}
C {lab_pin.sym} 1420 330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 300 0 1 {name=l60 lab=vdd}
T {as bit 6} 1380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l61 lab=source2}
C {lab_pin.sym} 1580 300 0 0 {name=l62 lab=code2_t}
C {lab_pin.sym} 1620 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l64 lab=vss}
T {0.25 um a unit, as bit 6} 1580 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MSP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l65 lab=source2}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=code2_t}
C {lab_pin.sym} 1820 330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 300 0 1 {name=l68 lab=vdd}
T {as bit 6} 1780 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l69 lab=source1}
C {lab_pin.sym} 1980 300 0 0 {name=l70 lab=code1_t}
C {lab_pin.sym} 2020 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l72 lab=vss}
T {0.25 um a unit, as bit 6} 1980 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MSP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l73 lab=source1}
C {lab_pin.sym} 2180 300 0 0 {name=l74 lab=code1_t}
C {lab_pin.sym} 2220 330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2220 300 0 1 {name=l76 lab=vdd}
T {as bit 6} 2180 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MS0 l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l77 lab=source0}
C {lab_pin.sym} 2380 300 0 0 {name=l78 lab=code0_t}
C {lab_pin.sym} 2420 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l80 lab=vss}
T {0.25 um a unit, as bit 6} 2380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=MSP0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l81 lab=source0}
C {lab_pin.sym} 2580 300 0 0 {name=l82 lab=code0_t}
C {lab_pin.sym} 2620 330 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2620 300 0 1 {name=l84 lab=vdd}
T {as bit 6} 2580 350 0 0 0.15 0.15 {}
T {code buffers} -200 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l85 lab=code6_b}
C {lab_pin.sym} -20 600 0 0 {name=l86 lab=code6}
C {lab_pin.sym} 20 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l88 lab=vss}
T {minimum size} -20 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l89 lab=code6_b}
C {lab_pin.sym} 380 600 0 0 {name=l90 lab=code6}
C {lab_pin.sym} 420 630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l92 lab=vdd}
T {minimum size} 380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNT6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l93 lab=code6_t}
C {lab_pin.sym} 780 600 0 0 {name=l94 lab=code6_b}
C {lab_pin.sym} 820 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l96 lab=vss}
T {minimum size. Slow drivers did not spread the kick, because the units take their charge while the switch gate crosses about 0.1 V near its threshold, and an edge that slow would not settle before the decision} 780 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPT6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l97 lab=code6_t}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=code6_b}
C {lab_pin.sym} 1220 630 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l100 lab=vdd}
T {minimum size} 1180 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l101 lab=code5_b}
C {lab_pin.sym} -20 900 0 0 {name=l102 lab=code5}
C {lab_pin.sym} 20 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l104 lab=vss}
T {minimum size} -20 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l105 lab=code5_b}
C {lab_pin.sym} 380 900 0 0 {name=l106 lab=code5}
C {lab_pin.sym} 420 930 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l108 lab=vdd}
T {minimum size} 380 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l109 lab=code5_t}
C {lab_pin.sym} 780 900 0 0 {name=l110 lab=code5_b}
C {lab_pin.sym} 820 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l112 lab=vss}
T {minimum size} 780 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l113 lab=code5_t}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=code5_b}
C {lab_pin.sym} 1220 930 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l116 lab=vdd}
T {minimum size} 1180 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l117 lab=code4_b}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=code4}
C {lab_pin.sym} 20 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l120 lab=vss}
T {minimum size} -20 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l121 lab=code4_b}
C {lab_pin.sym} 380 1200 0 0 {name=l122 lab=code4}
C {lab_pin.sym} 420 1230 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l124 lab=vdd}
T {minimum size} 380 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l125 lab=code4_t}
C {lab_pin.sym} 780 1200 0 0 {name=l126 lab=code4_b}
C {lab_pin.sym} 820 1230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l128 lab=vss}
T {minimum size} 780 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l129 lab=code4_t}
C {lab_pin.sym} 1180 1200 0 0 {name=l130 lab=code4_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l132 lab=vdd}
T {minimum size} 1180 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l133 lab=code3_b}
C {lab_pin.sym} -20 1500 0 0 {name=l134 lab=code3}
C {lab_pin.sym} 20 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l136 lab=vss}
T {minimum size} -20 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l137 lab=code3_b}
C {lab_pin.sym} 380 1500 0 0 {name=l138 lab=code3}
C {lab_pin.sym} 420 1530 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l140 lab=vdd}
T {minimum size} 380 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l141 lab=code3_t}
C {lab_pin.sym} 780 1500 0 0 {name=l142 lab=code3_b}
C {lab_pin.sym} 820 1530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l144 lab=vss}
T {minimum size} 780 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l145 lab=code3_t}
C {lab_pin.sym} 1180 1500 0 0 {name=l146 lab=code3_b}
C {lab_pin.sym} 1220 1530 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l148 lab=vdd}
T {minimum size} 1180 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l149 lab=code2_b}
C {lab_pin.sym} -20 1800 0 0 {name=l150 lab=code2}
C {lab_pin.sym} 20 1830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l152 lab=vss}
T {minimum size} -20 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l153 lab=code2_b}
C {lab_pin.sym} 380 1800 0 0 {name=l154 lab=code2}
C {lab_pin.sym} 420 1830 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l156 lab=vdd}
T {minimum size} 380 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l157 lab=code2_t}
C {lab_pin.sym} 780 1800 0 0 {name=l158 lab=code2_b}
C {lab_pin.sym} 820 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l160 lab=vss}
T {minimum size} 780 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l161 lab=code2_t}
C {lab_pin.sym} 1180 1800 0 0 {name=l162 lab=code2_b}
C {lab_pin.sym} 1220 1830 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l164 lab=vdd}
T {minimum size} 1180 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l165 lab=code1_b}
C {lab_pin.sym} -20 2100 0 0 {name=l166 lab=code1}
C {lab_pin.sym} 20 2130 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l168 lab=vss}
T {minimum size} -20 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l169 lab=code1_b}
C {lab_pin.sym} 380 2100 0 0 {name=l170 lab=code1}
C {lab_pin.sym} 420 2130 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 420 2100 0 1 {name=l172 lab=vdd}
T {minimum size} 380 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l173 lab=code1_t}
C {lab_pin.sym} 780 2100 0 0 {name=l174 lab=code1_b}
C {lab_pin.sym} 820 2130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l176 lab=vss}
T {minimum size} 780 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MPT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l177 lab=code1_t}
C {lab_pin.sym} 1180 2100 0 0 {name=l178 lab=code1_b}
C {lab_pin.sym} 1220 2130 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l180 lab=vdd}
T {minimum size} 1180 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l181 lab=code0_b}
C {lab_pin.sym} -20 2400 0 0 {name=l182 lab=code0}
C {lab_pin.sym} 20 2430 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l184 lab=vss}
T {minimum size} -20 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l185 lab=code0_b}
C {lab_pin.sym} 380 2400 0 0 {name=l186 lab=code0}
C {lab_pin.sym} 420 2430 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 420 2400 0 1 {name=l188 lab=vdd}
T {minimum size} 380 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l189 lab=code0_t}
C {lab_pin.sym} 780 2400 0 0 {name=l190 lab=code0_b}
C {lab_pin.sym} 820 2430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l192 lab=vss}
T {minimum size} 780 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l193 lab=code0_t}
C {lab_pin.sym} 1180 2400 0 0 {name=l194 lab=code0_b}
C {lab_pin.sym} 1220 2430 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1220 2400 0 1 {name=l196 lab=vdd}
T {minimum size} 1180 2450 0 0 0.15 0.15 {}
T {wiring} -200 2690 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l197 lab=vbdac}
C {lab_pin.sym} 0 2730 0 1 {name=l198 lab=vss}
T {shared bias line} -20 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 2700 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 2670 0 1 {name=l199 lab=iout}
C {lab_pin.sym} 400 2730 0 1 {name=l200 lab=vss}
T {route to the drain} 380 2750 0 0 0.15 0.15 {}
