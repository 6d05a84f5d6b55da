v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -500 0 0 {name=p6 lab=cmp}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=vbn}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=vbea}
T {clock buffer} -200 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {light load on the clk line} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=clk_b}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {twice the NMOS width} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=clk_i}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {drives tail and four precharge gates} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=clk_i}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {twice the NMOS width} 1180 50 0 0 0.15 0.15 {}
T {StrongARM latch} -200 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=clk_i}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {weak tail, slow integration for gain} -20 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=prep}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {2 um2, its offset divided by the preamplifier's gain} 380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=xb}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=pren}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=vss}
T {2 um2, its offset divided by the preamplifier's gain} 780 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=outa}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=xa}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=vss}
T {4 um2, offset referred down by the input gain} 1180 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l33 lab=outb}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=outa}
C {lab_pin.sym} 1620 330 0 1 {name=l35 lab=xb}
C {lab_pin.sym} 1620 300 0 1 {name=l36 lab=vss}
T {4 um2, offset referred down by the input gain} 1580 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=outb}
C {lab_pin.sym} 2020 330 0 1 {name=l39 lab=outa}
C {lab_pin.sym} 2020 300 0 1 {name=l40 lab=vdd}
T {regenerates before the common mode drops} 1980 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l42 lab=outa}
C {lab_pin.sym} 2420 330 0 1 {name=l43 lab=outb}
C {lab_pin.sym} 2420 300 0 1 {name=l44 lab=vdd}
T {regenerates before the common mode drops} 2380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2780 300 0 0 {name=l46 lab=clk_i}
C {lab_pin.sym} 2820 330 0 1 {name=l47 lab=outa}
C {lab_pin.sym} 2820 300 0 1 {name=l48 lab=vdd}
T {precharge in a few ns} 2780 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk_i}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {precharge in a few ns} -20 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=clk_i}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=xa}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {precharge in a few ns} 380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=clk_i}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=xb}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {precharge in a few ns} 780 650 0 0 0.15 0.15 {}
T {output buffers} -200 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=outa_b}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=outa}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=vss}
T {strong NMOS, low threshold} -20 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M17 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l66 lab=outa}
C {lab_pin.sym} 420 930 0 1 {name=l67 lab=outa_b}
C {lab_pin.sym} 420 900 0 1 {name=l68 lab=vdd}
T {weak PMOS, ignores the common-mode dip} 380 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l69 lab=outb_b}
C {lab_pin.sym} 780 900 0 0 {name=l70 lab=outb}
C {lab_pin.sym} 820 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l72 lab=vss}
T {strong NMOS, low threshold} 780 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M19 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 1220 930 0 1 {name=l75 lab=outb_b}
C {lab_pin.sym} 1220 900 0 1 {name=l76 lab=vdd}
T {weak PMOS, ignores the common-mode dip} 1180 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l77 lab=set_n}
C {lab_pin.sym} 1580 900 0 0 {name=l78 lab=outa_b}
C {lab_pin.sym} 1620 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l80 lab=vss}
T {minimum size} 1580 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=outa_b}
C {lab_pin.sym} 2020 930 0 1 {name=l83 lab=set_n}
C {lab_pin.sym} 2020 900 0 1 {name=l84 lab=vdd}
T {minimum size} 1980 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l85 lab=reset_n}
C {lab_pin.sym} 2380 900 0 0 {name=l86 lab=outb_b}
C {lab_pin.sym} 2420 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l88 lab=vss}
T {minimum size} 2380 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2780 900 0 0 {name=l90 lab=outb_b}
C {lab_pin.sym} 2820 930 0 1 {name=l91 lab=reset_n}
C {lab_pin.sym} 2820 900 0 1 {name=l92 lab=vdd}
T {minimum size} 2780 950 0 0 0.15 0.15 {}
T {NAND SR latch} -200 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=set_n}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=cmp}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vdd}
T {minimum size} -20 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l98 lab=cmp_b}
C {lab_pin.sym} 420 1230 0 1 {name=l99 lab=cmp}
C {lab_pin.sym} 420 1200 0 1 {name=l100 lab=vdd}
T {minimum size} 380 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l101 lab=cmp}
C {lab_pin.sym} 780 1200 0 0 {name=l102 lab=set_n}
C {lab_pin.sym} 820 1230 0 1 {name=l103 lab=set_s}
C {lab_pin.sym} 820 1200 0 1 {name=l104 lab=vss}
T {minimum size} 780 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 lab=set_s}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 lab=cmp_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 lab=vss}
T {minimum size} 1180 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l110 lab=reset_n}
C {lab_pin.sym} 1620 1230 0 1 {name=l111 lab=cmp_b}
C {lab_pin.sym} 1620 1200 0 1 {name=l112 lab=vdd}
T {minimum size} 1580 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=cmp}
C {lab_pin.sym} 2020 1230 0 1 {name=l115 lab=cmp_b}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 lab=vdd}
T {minimum size} 1980 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l117 lab=cmp_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l118 lab=reset_n}
C {lab_pin.sym} 2420 1230 0 1 {name=l119 lab=reset_s}
C {lab_pin.sym} 2420 1200 0 1 {name=l120 lab=vss}
T {minimum size} 2380 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l121 lab=reset_s}
C {lab_pin.sym} 2780 1200 0 0 {name=l122 lab=cmp}
C {lab_pin.sym} 2820 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l124 lab=vss}
T {minimum size} 2780 1250 0 0 0.15 0.15 {}
T {input wiring} -200 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l125 lab=inp}
C {lab_pin.sym} 0 1530 0 1 {name=l126 lab=vss}
T {route from outp} -20 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l127 lab=inn}
C {lab_pin.sym} 400 1530 0 1 {name=l128 lab=vss}
T {route from outn} 380 1550 0 0 0.15 0.15 {}
T {kick neutralisation} -200 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M32 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l130 lab=clk_b}
C {lab_pin.sym} 20 1830 0 1 {name=l131 lab=kick_drive}
C {lab_pin.sym} 20 1800 0 1 {name=l132 lab=vdd}
T {slow rise, follows the pair's charge as the tail turns on} -20 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M33 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l133 lab=kick_drive}
C {lab_pin.sym} 380 1800 0 0 {name=l134 lab=clk_b}
C {lab_pin.sym} 420 1830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l136 lab=vss}
T {fall timed to the precharge} 380 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CKP model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l137 lab=prep}
C {lab_pin.sym} 800 1830 0 1 {name=l138 lab=kick_drive}
T {about 10 fF, returns the charge the latch pair takes at each edge, so less of it reaches the inputs} 780 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CKN model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l139 lab=pren}
C {lab_pin.sym} 1200 1830 0 1 {name=l140 lab=kick_drive}
T {matches CKP} 1180 1850 0 0 0.15 0.15 {}
T {internal wire loads} -200 2090 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l141 lab=xa}
C {lab_pin.sym} 0 2130 0 1 {name=l142 lab=vss}
T {pair drain to latch} -20 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2070 0 1 {name=l143 lab=xb}
C {lab_pin.sym} 400 2130 0 1 {name=l144 lab=vss}
T {pair drain to latch} 380 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l145 lab=outa}
C {lab_pin.sym} 800 2130 0 1 {name=l146 lab=vss}
T {latch node} 780 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 1 {name=l147 lab=outb}
C {lab_pin.sym} 1200 2130 0 1 {name=l148 lab=vss}
T {latch node} 1180 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 1600 2130 0 1 {name=l150 lab=vss}
T {pair sources} 1580 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 1 {name=l151 lab=clk_i}
C {lab_pin.sym} 2000 2130 0 1 {name=l152 lab=vss}
T {tail and precharge gates} 1980 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 1 {name=l153 lab=outa_b}
C {lab_pin.sym} 2400 2130 0 1 {name=l154 lab=vss}
T {buffer to SR latch} 2380 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2100 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 1 {name=l155 lab=outb_b}
C {lab_pin.sym} 2800 2130 0 1 {name=l156 lab=vss}
T {buffer to SR latch} 2780 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3200 2100 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 2070 0 1 {name=l157 lab=cmp}
C {lab_pin.sym} 3200 2130 0 1 {name=l158 lab=vss}
T {route to the search logic} 3180 2150 0 0 0.15 0.15 {}
T {preamplifier} -200 2390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MPREP l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l159 lab=pren}
C {lab_pin.sym} -20 2400 0 0 {name=l160 lab=inp}
C {lab_pin.sym} 20 2430 0 1 {name=l161 lab=pre_tail}
C {lab_pin.sym} 20 2400 0 1 {name=l162 lab=vss}
T {64 um2 for 0.49 mV of Vt sigma; 16u wide, not 32u, halves the overlap that carries the latch's kick to the input} -20 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MPREN l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l163 lab=prep}
C {lab_pin.sym} 380 2400 0 0 {name=l164 lab=inn}
C {lab_pin.sym} 420 2430 0 1 {name=l165 lab=pre_tail}
C {lab_pin.sym} 420 2400 0 1 {name=l166 lab=vss}
T {matches MPREP} 380 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MPRET1 l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l167 lab=pre_tail}
C {lab_pin.sym} 780 2400 0 0 {name=l168 lab=vbn}
C {lab_pin.sym} 820 2430 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l170 lab=vss}
T {core mirror unit on vbn; no cascode, so the pair keeps room at 0.65 V in} 780 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MPRET2 l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l171 lab=pre_tail}
C {lab_pin.sym} 1180 2400 0 0 {name=l172 lab=vbn}
C {lab_pin.sym} 1220 2430 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l174 lab=vss}
T {second unit, about 1.4 uA in all} 1180 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RPREP w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=37 m=1}
C {lab_pin.sym} 1600 2370 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1600 2430 0 1 {name=l176 lab=prep}
T {about 600k in 38 segments, gain 6 to 11 over the corners} 1580 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=RPREN w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=37 m=1}
C {lab_pin.sym} 2000 2370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2000 2430 0 1 {name=l178 lab=pren}
T {matches RPREP} 1980 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2400 0 0 {name=CPREP model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 1 {name=l179 lab=prep}
C {lab_pin.sym} 2400 2430 0 1 {name=l180 lab=vss}
T {about 25 fF, takes the rest of the latch's kick; settling stays near 0.4 us} 2380 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2400 0 0 {name=CPREN model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2370 0 1 {name=l181 lab=pren}
C {lab_pin.sym} 2800 2430 0 1 {name=l182 lab=vss}
T {matches CPREP} 2780 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2400 0 0 {name=MBLEEDP l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 3180 2400 0 0 {name=l184 lab=vbea}
C {lab_pin.sym} 3220 2430 0 1 {name=l185 lab=prep}
C {lab_pin.sym} 3220 2400 0 1 {name=l186 lab=vdd}
T {half a vbea unit, about 0.3 uA: the load carries the rest, so the drop stays near 0.25 V and the pair keeps its drain above its source at 0.85 V in, fast and hot at 1.08 V} 3180 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 2400 0 0 {name=MBLEEDN l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 3580 2400 0 0 {name=l188 lab=vbea}
C {lab_pin.sym} 3620 2430 0 1 {name=l189 lab=pren}
C {lab_pin.sym} 3620 2400 0 1 {name=l190 lab=vdd}
T {matches MBLEEDP; 8 um2 keeps its mismatch near 0.15 mV at the input} 3580 2450 0 0 0.15 0.15 {}
