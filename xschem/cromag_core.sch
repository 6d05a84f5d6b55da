v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -860 0 0 {name=p3 lab=ibias}
C {opin.sym} -800 -840 0 0 {name=p4 lab=vbn}
C {ipin.sym} -800 -820 0 0 {name=p5 lab=vcn}
C {ipin.sym} -800 -800 0 0 {name=p6 lab=vcp}
C {ipin.sym} -800 -780 0 0 {name=p7 lab=vbcg}
C {ipin.sym} -800 -770 0 0 {name=p13 lab=vbs}
C {iopin.sym} -800 -760 0 0 {name=p8 lab=tail}
C {iopin.sym} -800 -740 0 0 {name=p9 lab=d1}
C {iopin.sym} -800 -720 0 0 {name=p10 lab=d2}
C {ipin.sym} -800 -710 0 0 {name=p14 lab=sense1}
C {ipin.sym} -800 -705 0 0 {name=p15 lab=sense2}
C {opin.sym} -800 -700 0 0 {name=p11 lab=outp}
C {opin.sym} -800 -680 0 0 {name=p12 lab=outn}
T {NMOS mirror} -60 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=RIN w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -400 130 0 0 {name=l2 lab=vbn}
T {2.7k, keeps ibias and vbn separate pins} -360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MREFC[3:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=vcn}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=ref_mid}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
T {narrow and short, high Vgs puts vcn near 0.5 V at low vdsat} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MREF[3:0] l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l7 lab=ref_mid}
C {lab_pin.sym} -20 400 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l10 lab=vss}
T {4 units, 49 um2 each in moderate inversion for ratio matching} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MFEEDC[4:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=vcn}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=feed_mid}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=vss}
T {same cascode unit as the reference} 460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MFEED[4:0] l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l15 lab=feed_mid}
C {lab_pin.sym} 380 400 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 420 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l18 lab=vss}
T {5 units, 3.125 uA into the PMOS diode} 460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MTAILC[32:0] l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 780 100 0 0 {name=l20 lab=vcn}
C {lab_pin.sym} 820 130 0 1 {name=l21 lab=tail_mid}
C {lab_pin.sym} 820 100 0 1 {name=l22 lab=vss}
T {same cascode unit as the reference} 860 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MTAIL[32:0] l=7u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l23 lab=tail_mid}
C {lab_pin.sym} 780 400 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 820 430 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l26 lab=vss}
T {33 units, the 20 uA sensor tail plus both boosters} 860 420 0 0 0.2 0.2 {}
T {PMOS cancellation mirror} -60 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RDIODE[4:0] w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=10 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 0 -770 0 0 {name=l28 lab=diode_source[4:0]}
T {117k, 73 mV at 0.625 uA, still cuts unit flicker and mismatch and leaves the cascode room at 1.08 V} 40 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MDIODE[4:0] l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l29 lab=diode_source[4:0]}
C {lab_pin.sym} -20 -500 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 20 -470 0 1 {name=l31 lab=diode_mid}
C {lab_pin.sym} 20 -500 0 1 {name=l32 lab=vdd}
T {5 units, 36 um2, Vgs well above vdsat for the cascoded diode} 60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MDIODEC[4:0] l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 lab=diode_mid}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 20 -170 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=vdd}
T {wide cascode, low vdsat} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -800 0 0 {name=RIBP[14:0] w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=10 m=1}
C {lab_pin.sym} 400 -830 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 400 -770 0 0 {name=l38 lab=ibp_source[14:0]}
T {same degeneration as the diode} 440 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MIBP[14:0] l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l39 lab=ibp_source[14:0]}
C {lab_pin.sym} 380 -500 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 420 -470 0 1 {name=l41 lab=ibp_mid}
C {lab_pin.sym} 420 -500 0 1 {name=l42 lab=vdd}
T {15 units, Ibp 9.375 uA into d1} 460 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MIBPC[14:0] l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l43 lab=ibp_mid}
C {lab_pin.sym} 380 -200 0 0 {name=l44 lab=vcp}
C {lab_pin.sym} 420 -170 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 420 -200 0 1 {name=l46 lab=vdd}
T {wide cascode, low vdsat} 460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -800 0 0 {name=RIBN[14:0] w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=10 m=1}
C {lab_pin.sym} 800 -830 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 800 -770 0 0 {name=l48 lab=ibn_source[14:0]}
T {same degeneration as the diode} 840 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MIBN[14:0] l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l49 lab=ibn_source[14:0]}
C {lab_pin.sym} 780 -500 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 820 -470 0 1 {name=l51 lab=ibn_mid}
C {lab_pin.sym} 820 -500 0 1 {name=l52 lab=vdd}
T {15 units, Ibn 9.375 uA into d2} 860 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MIBNC[14:0] l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l53 lab=ibn_mid}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 820 -170 0 1 {name=l55 lab=d2}
C {lab_pin.sym} 820 -200 0 1 {name=l56 lab=vdd}
T {wide cascode, low vdsat} 860 -180 0 0 0.2 0.2 {}
T {regulated-cascode buffers} 1160 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MBUF1 l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 lab=g1}
C {lab_pin.sym} 1220 -170 0 1 {name=l59 lab=d1}
C {lab_pin.sym} 1220 -200 0 1 {name=l60 lab=vss}
T {wide, so g1 stays low enough for the booster load at 1.08 V} 1260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MBUF2 l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1580 -200 0 0 {name=l62 lab=g2}
C {lab_pin.sym} 1620 -170 0 1 {name=l63 lab=d2}
C {lab_pin.sym} 1620 -200 0 1 {name=l64 lab=vss}
T {matches MBUF1} 1660 -180 0 0 0.2 0.2 {}
T {gain boost} 1960 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MLOAD1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l82 lab=vbcg}
C {lab_pin.sym} 2020 -570 0 1 {name=l83 lab=g1}
C {lab_pin.sym} 2020 -600 0 1 {name=l84 lab=vdd}
T {half the vbcg diode pair, 0.3125 uA} 2060 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MBOOST1 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l85 lab=g1}
C {lab_pin.sym} 1980 -200 0 0 {name=l86 lab=sense1}
C {lab_pin.sym} 2020 -170 0 1 {name=l87 lab=vbs}
C {lab_pin.sym} 2020 -200 0 1 {name=l88 lab=vss}
T {gate on its own pin, tied to d1 at the top; source on vbs, so d1 sits at the replica's dref} 2060 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MLOAD2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 -600 0 0 {name=l90 lab=vbcg}
C {lab_pin.sym} 2420 -570 0 1 {name=l91 lab=g2}
C {lab_pin.sym} 2420 -600 0 1 {name=l92 lab=vdd}
T {matches MLOAD1} 2460 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MBOOST2 l=4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l93 lab=g2}
C {lab_pin.sym} 2380 -200 0 0 {name=l94 lab=sense2}
C {lab_pin.sym} 2420 -170 0 1 {name=l95 lab=vbs}
C {lab_pin.sym} 2420 -200 0 1 {name=l96 lab=vss}
T {matches MBOOST1} 2460 -180 0 0 0.2 0.2 {}
T {The booster gates are pins of their own, tied to d1 and d2 in cromag, so that a bench can break each booster loop at its gate without a probe in the core.} 1960 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -400 0 0 {name=CCOMP1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 0 {name=l97 lab=g1}
C {lab_pin.sym} 2000 -370 0 0 {name=l98 lab=vss}
T {0.15 pF, booster loop near 68 deg with 0.5 pF of wiring on d1} 2040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -400 0 0 {name=CCOMP2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l99 lab=g2}
C {lab_pin.sym} 2400 -370 0 0 {name=l100 lab=vss}
T {matches CCOMP1} 2440 -420 0 0 0.2 0.2 {}
T {booster current return} 2760 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MRETURN[1:0] l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l102 lab=vbcg}
C {lab_pin.sym} 2820 -570 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 2820 -600 0 1 {name=l104 lab=vdd}
T {two booster-load units give the tail back the boosters' current, which now leaves through vbs} 2860 -580 0 0 0.2 0.2 {}
