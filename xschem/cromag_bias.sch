v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -1160 0 0 {name=p3 lab=vbn}
C {opin.sym} -800 -1140 0 0 {name=p4 lab=vcn}
C {opin.sym} -800 -1120 0 0 {name=p5 lab=vcp}
C {opin.sym} -800 -1100 0 0 {name=p6 lab=vbcg}
C {opin.sym} -800 -1090 0 0 {name=p11 lab=vbs}
C {opin.sym} -800 -1080 0 0 {name=p7 lab=vgsen}
C {opin.sym} -800 -1060 0 0 {name=p8 lab=vbdac}
C {opin.sym} -800 -1040 0 0 {name=p9 lab=vbsf}
C {opin.sym} -800 -1020 0 0 {name=p10 lab=vbea}
T {start-up feed} -60 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPREF l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pref}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=pref}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {local reference, accuracy not needed} 60 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPREFN l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=pref}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {core unit without cascode, so vcn can rise from zero} 60 20 0 0 0.2 0.2 {}
T {vcn} 360 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MVCNP l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=vcn_high}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdd}
T {0.6 of the pref current, about 0.8 of a unit. MVCNB stays in triode, where its drain moves little with vdd} 460 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RVCNH w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l13 lab=vcn_high}
C {lab_pin.sym} 400 -270 0 0 {name=l14 lab=vcn}
T {42k, sets the tail cascode margin with the followers} 440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MVCN7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l137 lab=vcn}
C {lab_pin.sym} 380 -60 0 0 {name=l138 lab=vcn}
C {lab_pin.sym} 420 -30 0 1 {name=l139 lab=vcn_stack7}
C {lab_pin.sym} 420 -60 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=MVCN6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l141 lab=vcn_stack7}
C {lab_pin.sym} 380 20 0 0 {name=l142 lab=vcn}
C {lab_pin.sym} 420 50 0 1 {name=l143 lab=vcn_stack6}
C {lab_pin.sym} 420 20 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MVCN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l145 lab=vcn_stack6}
C {lab_pin.sym} 380 100 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 420 130 0 1 {name=l147 lab=vcn_stack5}
C {lab_pin.sym} 420 100 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MVCN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l149 lab=vcn_stack5}
C {lab_pin.sym} 380 180 0 0 {name=l150 lab=vcn}
C {lab_pin.sym} 420 210 0 1 {name=l151 lab=vcn_stack4}
C {lab_pin.sym} 420 180 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MVCN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l153 lab=vcn_stack4}
C {lab_pin.sym} 380 260 0 0 {name=l154 lab=vcn}
C {lab_pin.sym} 420 290 0 1 {name=l155 lab=vcn_stack3}
C {lab_pin.sym} 420 260 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MVCN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l157 lab=vcn_stack3}
C {lab_pin.sym} 380 340 0 0 {name=l158 lab=vcn}
C {lab_pin.sym} 420 370 0 1 {name=l159 lab=vcn_stack2}
C {lab_pin.sym} 420 340 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MVCN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l161 lab=vcn_stack2}
C {lab_pin.sym} 380 420 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 420 450 0 1 {name=l163 lab=vcn_stack1}
C {lab_pin.sym} 420 420 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MVCN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l165 lab=vcn_stack1}
C {lab_pin.sym} 380 500 0 0 {name=l166 lab=vcn}
C {lab_pin.sym} 420 530 0 1 {name=l167 lab=vcn_edge}
C {lab_pin.sym} 420 500 0 1 {name=l168 lab=vss}
T {eight core cascode units in series, diode. At eight times the tail cascodes' density their Vgs lifts tail_mid by a few kT/q, which tracks the mirror units' vdsat over temperature and bias} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MVCNB l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=vcn_edge}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=vss}
T {core mirror unit, runs at its triode edge} 460 620 0 0 0.2 0.2 {}
T {vcp} 760 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -900 0 0 {name=RVBP w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=10 m=1}
C {lab_pin.sym} 800 -930 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 800 -870 0 0 {name=l26 lab=vbp_source}
T {core degeneration unit} 840 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MVBP l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l27 lab=vbp_source}
C {lab_pin.sym} 780 -600 0 0 {name=l28 lab=vbp_replica}
C {lab_pin.sym} 820 -570 0 1 {name=l29 lab=vbp_replica}
C {lab_pin.sym} 820 -600 0 1 {name=l30 lab=vdd}
T {core PMOS unit, diode, copies vbp} 860 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RVCP w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=17 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l31 lab=vbp_replica}
C {lab_pin.sym} 800 -270 0 0 {name=l32 lab=vcp}
T {192k, 0.12 V below vbp gives the PMOS units their drain margin} 840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MVCPC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=vcp}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=vcp_mid}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
T {core cascode unit} 860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MVCPB l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 lab=vcp_mid}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 820 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l40 lab=vss}
T {core mirror unit, 0.625 uA} 860 320 0 0 0.2 0.2 {}
T {vgsen, tail replica} 1160 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MGSP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l42 lab=vbea}
C {lab_pin.sym} 1220 -570 0 1 {name=l43 lab=vgsen_high}
C {lab_pin.sym} 1220 -600 0 1 {name=l44 lab=vdd}
T {vbea device, 0.625 uA} 1260 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MGS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l45 lab=vgsen}
C {lab_pin.sym} 1180 -300 0 0 {name=l46 lab=vgsen}
C {lab_pin.sym} 1220 -270 0 1 {name=l47 lab=tail_replica}
C {lab_pin.sym} 1220 -300 0 1 {name=l48 lab=vss}
T {sensor length and current density, 1/16 of a half} 1260 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MFOLLOW[11:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l50 lab=vcn_high}
C {lab_pin.sym} 1620 -270 0 1 {name=l51 lab=tail_replica}
C {lab_pin.sym} 1620 -300 0 1 {name=l52 lab=vss}
T {12 cascode units at a sixth of the tail cascodes' density lift the tail most when hot, where the tail cascodes' vdsat is largest} 1660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTAILRC[2:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=tail_replica}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=tail_replica_mid}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=vss}
T {core cascode unit} 1260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MTAILR[2:0] l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l57 lab=tail_replica_mid}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1220 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l60 lab=vss}
T {3 core units sink the two replicas and the follower} 1260 320 0 0 0.2 0.2 {}
T {vbcg, booster load bias} 1960 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -900 0 0 {name=MBCGD[1:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1980 -900 0 0 {name=l62 lab=vbcg}
C {lab_pin.sym} 2020 -870 0 1 {name=l63 lab=vbcg}
C {lab_pin.sym} 2020 -900 0 1 {name=l64 lab=vdd}
T {two booster-load units, diode, 0.3125 uA each} 2060 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=MBCGC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l65 lab=vbcg}
C {lab_pin.sym} 1980 -600 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 2020 -570 0 1 {name=l67 lab=vbcg_mid}
C {lab_pin.sym} 2020 -600 0 1 {name=l68 lab=vss}
T {core cascode unit} 2060 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MBCGN l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l69 lab=vbcg_mid}
C {lab_pin.sym} 1980 -300 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 2020 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 -300 0 1 {name=l72 lab=vss}
T {core mirror unit, 0.625 uA} 2060 -280 0 0 0.2 0.2 {}
T {consumer references} 2360 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MVBEA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2380 -600 0 0 {name=l76 lab=vbea}
C {lab_pin.sym} 2420 -570 0 1 {name=l77 lab=vbea}
C {lab_pin.sym} 2420 -600 0 1 {name=l78 lab=vdd}
T {fixed CMFB reference device} 2460 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MVBEAC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l79 lab=vbea}
C {lab_pin.sym} 2380 0 0 0 {name=l80 lab=vcn}
C {lab_pin.sym} 2420 30 0 1 {name=l81 lab=vbea_mid}
C {lab_pin.sym} 2420 0 0 1 {name=l82 lab=vss}
T {core cascode unit} 2460 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MVBEAN l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l83 lab=vbea_mid}
C {lab_pin.sym} 2380 300 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 2420 330 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l86 lab=vss}
T {core mirror unit, 0.625 uA} 2460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MVBSFP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l88 lab=vbea}
C {lab_pin.sym} 2820 -570 0 1 {name=l89 lab=vbsf}
C {lab_pin.sym} 2820 -600 0 1 {name=l90 lab=vdd}
T {vbea device, 0.625 uA} 2860 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MVBSF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l91 lab=vbsf}
C {lab_pin.sym} 2780 0 0 0 {name=l92 lab=vbsf}
C {lab_pin.sym} 2820 30 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l94 lab=vss}
T {fixed follower-sink reference device} 2860 20 0 0 0.2 0.2 {}
T {wire loads} -60 740 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CVGSEN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l107 lab=vgsen}
C {lab_pin.sym} 0 930 0 0 {name=l108 lab=vss}
T {vgsen run to the sensor} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CVBEA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l109 lab=vbea}
C {lab_pin.sym} 400 930 0 0 {name=l110 lab=vss}
T {vbea run} 440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CVBSF model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l111 lab=vbsf}
C {lab_pin.sym} 800 930 0 0 {name=l112 lab=vss}
T {vbsf run} 840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CVBDAC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l113 lab=vbdac}
C {lab_pin.sym} 1200 930 0 0 {name=l114 lab=vss}
T {vbdac run to both DACs} 1240 880 0 0 0.2 0.2 {}
T {vbs, booster source level} 3560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -600 0 0 {name=MEF[3:0] l=7u w=28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3580 -600 0 0 {name=l116 lab=vgsen_high}
C {lab_pin.sym} 3620 -570 0 1 {name=l117 lab=dref}
C {lab_pin.sym} 3620 -600 0 1 {name=l118 lab=vss}
T {4 units at 1/64 of the sensor's density and 7/4 of its length. dref sits vgsen_high less their Vgs, and the longer channel makes dref - tail rise with temperature no faster than the sensor's edge} 3660 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MEFC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l119 lab=dref}
C {lab_pin.sym} 3580 -300 0 0 {name=l120 lab=vcn}
C {lab_pin.sym} 3620 -270 0 1 {name=l121 lab=dref_mid}
C {lab_pin.sym} 3620 -300 0 1 {name=l122 lab=vss}
T {core cascode unit} 3660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MEFN l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l123 lab=dref_mid}
C {lab_pin.sym} 3580 0 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 3620 30 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l126 lab=vss}
T {core mirror unit, 0.625 uA} 3660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -600 0 0 {name=MBR[1:0] l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3980 -600 0 0 {name=l128 lab=dref}
C {lab_pin.sym} 4020 -570 0 1 {name=l129 lab=vbs}
C {lab_pin.sym} 4020 -600 0 1 {name=l130 lab=vss}
T {two booster replicas at the boosters' density, so the boosters hold d1 and d2 at dref} 4060 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MBSN[1:0] l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l131 lab=vbs}
C {lab_pin.sym} 3980 0 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 4020 30 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 4020 0 0 1 {name=l134 lab=vss}
T {two core mirror units without cascode, since vbs falls to 0.2 V at ss_cold; they sink both boosters and the replicas} 4060 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -450 0 0 {name=RGSH w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} 1200 -480 0 0 {name=l135 lab=vgsen_high}
C {lab_pin.sym} 1200 -420 0 0 {name=l136 lab=vgsen}
T {8.5k, 5 mV at 0.625 uA. The lift grows with the bias, so it is kept small} 1240 -470 0 0 0.2 0.2 {}
T {DAC reference} 4360 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -900 0 0 {name=MDACFEED[4:0] l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -930 0 1 {name=l201 lab=dacfeed}
C {lab_pin.sym} 4380 -900 0 0 {name=l202 lab=dacfeed}
C {lab_pin.sym} 4420 -870 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 4420 -900 0 1 {name=l204 lab=vdd}
T {five units, diode, take the 0.625 uA of one core unit} 4460 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -900 0 0 {name=MDACREFP[1:0] l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -930 0 1 {name=l205 lab=dacref}
C {lab_pin.sym} 4780 -900 0 0 {name=l206 lab=dacfeed}
C {lab_pin.sym} 4820 -870 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 4820 -900 0 1 {name=l208 lab=vdd}
T {two of the five, 0.25 uA for 32 reference units} 4860 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -600 0 0 {name=MDACFEEDC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -630 0 1 {name=l209 lab=dacfeed}
C {lab_pin.sym} 4380 -600 0 0 {name=l210 lab=vcn}
C {lab_pin.sym} 4420 -570 0 1 {name=l211 lab=dacfeed_mid}
C {lab_pin.sym} 4420 -600 0 1 {name=l212 lab=vss}
T {core cascode unit} 4460 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -300 0 0 {name=MDACFEEDN l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -330 0 1 {name=l213 lab=dacfeed_mid}
C {lab_pin.sym} 4380 -300 0 0 {name=l214 lab=vbn}
C {lab_pin.sym} 4420 -270 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4420 -300 0 1 {name=l216 lab=vss}
T {core mirror unit, 0.625 uA} 4460 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -600 0 0 {name=MDACREF[31:0] l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -630 0 1 {name=l217 lab=dacref}
C {lab_pin.sym} 4780 -600 0 0 {name=l218 lab=vbdac_ref}
C {lab_pin.sym} 4820 -570 0 1 {name=l219 lab=dacref_source}
C {lab_pin.sym} 4820 -600 0 1 {name=l220 lab=vss}
T {32 DAC units, so each runs at 7.8 nA. Their drain is held near d1 by the follower, because at 8 nA a plain diode sits a few kT/q above vss and its current is 20 to 50% below a unit at 0.5 V. The follower leaves dacref 0.18 V above d1 at ss_cold and 0.23 V below it at ff_hot, and a 32u unit follows its drain, so the DACs' step runs low at ss_cold and high at ff_hot. 32 units in place of 31 centre it} 4860 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -300 0 0 {name=MDACREFS l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 1 {name=l221 lab=dacref_source}
C {lab_pin.sym} 4780 -300 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 4820 -270 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4820 -300 0 1 {name=l224 lab=vss}
T {switch of 32 units at 0.25 um a unit, as in the DACs, always on} 4860 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -600 0 0 {name=MDACFOLLOW l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -630 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 5180 -600 0 0 {name=l226 lab=dacref}
C {lab_pin.sym} 5220 -570 0 1 {name=l227 lab=vbdac_ref}
C {lab_pin.sym} 5220 -600 0 1 {name=l228 lab=vss}
T {level shift, so dacref sits one follower Vgs above vbdac_ref. Its Vgs falls at ff_hot while d1 rises. A follower of 1u x 8u lifts dacref at every corner and moves the step as much at ss_cold as at ff_hot, so it gains nothing} 5260 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -300 0 0 {name=MDACFOLLOWN[3:0] l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -330 0 1 {name=l229 lab=vbdac_ref}
C {lab_pin.sym} 5180 -300 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 5220 -270 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 5220 -300 0 1 {name=l232 lab=vss}
T {four core mirror units without cascode, since vbdac_ref is under 0.25 V. 2.5 uA puts the follower's pole, with both DACs' gates on it through 20k, above the loop's crossover} 5260 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -600 0 0 {name=CDACREF model=cap_cmim w=51e-6 l=51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -630 0 1 {name=l233 lab=dacref}
C {lab_pin.sym} 5600 -570 0 1 {name=l234 lab=vss}
T {4 pF dominant pole of the reference loop. With only 0.625 uA in the follower, 2 pF left the loop ringing after each code change, and more than 4 pF holds vbdac back past 20 us after the supply ramp} 5640 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 -300 0 0 {name=RDACFILTER w=0.5e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -330 0 1 {name=l235 lab=vbdac_ref}
C {lab_pin.sym} 5600 -270 0 1 {name=l236 lab=vbdac}
T {20k into the gates of both DACs, against the reference loop's noise. Off units leak gate current from their lifted sources, and a larger value turns that into a code-dependent vbdac} 5640 -280 0 0 0.2 0.2 {}
