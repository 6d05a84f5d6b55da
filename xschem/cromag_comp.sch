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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {small, slow clock edges are fine} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=clk_b}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {twice the NMOS width} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=clk_i}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {drives tail and precharge gates} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=clk_i}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {twice the NMOS width} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=clk_i}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {tail switch} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {input pair, area for offset} 2540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=xb}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {input pair, area for offset} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=outa}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=xa}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vss}
T {latch NMOS} 540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=outb}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=outa}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=xb}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vss}
T {latch NMOS} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=outb}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=outa}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=vdd}
T {latch PMOS} 1540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=outa}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=outb}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=vdd}
T {latch PMOS} 2040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=clk_i}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=outa}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=vdd}
T {precharge} 2540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk_i}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {precharge} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=clk_i}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=xa}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vdd}
T {precharge} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=clk_i}
C {lab_pin.sym} 1020 630 0 1 {name=l59 lab=xb}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdd}
T {precharge} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l61 lab=outa_b}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=outa}
C {lab_pin.sym} 1520 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vss}
T {buffer} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=outa}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=outa_b}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=vdd}
T {buffer} 2040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l69 lab=outb_b}
C {lab_pin.sym} 2480 600 0 0 {name=l70 lab=outb}
C {lab_pin.sym} 2520 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2520 600 0 1 {name=l72 lab=vss}
T {buffer} 2540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=outb_b}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vdd}
T {buffer} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l77 lab=set_n}
C {lab_pin.sym} 480 900 0 0 {name=l78 lab=outa_b}
C {lab_pin.sym} 520 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l80 lab=vss}
T {buffer} 540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l82 lab=outa_b}
C {lab_pin.sym} 1020 930 0 1 {name=l83 lab=set_n}
C {lab_pin.sym} 1020 900 0 1 {name=l84 lab=vdd}
T {buffer} 1040 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l85 lab=reset_n}
C {lab_pin.sym} 1480 900 0 0 {name=l86 lab=outb_b}
C {lab_pin.sym} 1520 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l88 lab=vss}
T {buffer} 1540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l90 lab=outb_b}
C {lab_pin.sym} 2020 930 0 1 {name=l91 lab=reset_n}
C {lab_pin.sym} 2020 900 0 1 {name=l92 lab=vdd}
T {buffer} 2040 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2480 900 0 0 {name=l94 lab=set_n}
C {lab_pin.sym} 2520 930 0 1 {name=l95 lab=cmp}
C {lab_pin.sym} 2520 900 0 1 {name=l96 lab=vdd}
T {set side} 2540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=cmp_b}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=cmp}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
T {set side} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l101 lab=cmp}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=set_n}
C {lab_pin.sym} 520 1230 0 1 {name=l103 lab=set_s}
C {lab_pin.sym} 520 1200 0 1 {name=l104 lab=vss}
T {set side} 540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l105 lab=set_s}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=cmp_b}
C {lab_pin.sym} 1020 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l108 lab=vss}
T {set side} 1040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=reset_n}
C {lab_pin.sym} 1520 1230 0 1 {name=l111 lab=cmp_b}
C {lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vdd}
T {reset side} 1540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=cmp}
C {lab_pin.sym} 2020 1230 0 1 {name=l115 lab=cmp_b}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 lab=vdd}
T {reset side} 2040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l117 lab=cmp_b}
C {lab_pin.sym} 2480 1200 0 0 {name=l118 lab=reset_n}
C {lab_pin.sym} 2520 1230 0 1 {name=l119 lab=reset_s}
C {lab_pin.sym} 2520 1200 0 1 {name=l120 lab=vss}
T {reset side} 2540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=reset_s}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=cmp}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=vss}
T {reset side} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l125 lab=inp}
C {lab_pin.sym} 500 1530 0 1 {name=l126 lab=vss}
T {input route} 540 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l127 lab=inn}
C {lab_pin.sym} 1000 1530 0 1 {name=l128 lab=vss}
T {input route} 1040 1480 0 0 0.2 0.2 {}
