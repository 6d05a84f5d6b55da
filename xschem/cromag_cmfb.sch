v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=vbsf}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=vbea}
C {opin.sym} -400 -90 0 0 {name=p8 lab=vcmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mfollowp l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=followp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {long, drops the sense level to keep the tail saturated} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mfollown l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=follown}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {long, drops the sense level to keep the tail saturated} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mfollowref l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=followref}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {same as the output followers} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mbiasp l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=followp}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=vbsf}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {copy of the vbsf reference, 0.625 uA} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mbiasn l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l17 lab=follown}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=vbsf}
C {lab_pin.sym} 620 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=vss}
T {copy of the vbsf reference, 0.625 uA} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mbiasref l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l21 lab=followref}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=vbsf}
C {lab_pin.sym} 1220 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l24 lab=vss}
T {copy of the vbsf reference, 0.625 uA} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Raveragep w=0.5e-6 l=38.22e-6 model=rppd body=vss spiceprefix=X b=29 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l25 lab=followp}
C {lab_pin.sym} 0 630 0 1 {name=l26 lab=average}
T {600k, follower current moves little at 200 mV Vdiff} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Raveragen w=0.5e-6 l=38.22e-6 model=rppd body=vss spiceprefix=X b=29 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l27 lab=follown}
C {lab_pin.sym} 600 630 0 1 {name=l28 lab=average}
T {600k, follower current moves little at 200 mV Vdiff} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mtail l=4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=vbea}
C {lab_pin.sym} 20 930 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 900 0 1 {name=l32 lab=vdd}
T {0.8 of the vbea reference, 0.5 uA} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rdegavg w=0.5e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 0 1230 0 1 {name=l34 lab=sourceavg}
T {400k, pair gm near 1.8 uS for a 200 kHz crossover} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=Rdegref w=0.5e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 600 1170 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 600 1230 0 1 {name=l36 lab=sourceref}
T {400k, pair gm near 1.8 uS for a 200 kHz crossover} 640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Minavg l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l37 lab=sourceavg}
C {lab_pin.sym} -20 1500 0 0 {name=l38 lab=average}
C {lab_pin.sym} 20 1530 0 1 {name=l39 lab=mirror}
C {lab_pin.sym} 20 1500 0 1 {name=l40 lab=sourceavg}
T {wide for low Vgs, own well tied to source} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=Minref l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l41 lab=sourceref}
C {lab_pin.sym} 580 1500 0 0 {name=l42 lab=followref}
C {lab_pin.sym} 620 1530 0 1 {name=l43 lab=vcmfb}
C {lab_pin.sym} 620 1500 0 1 {name=l44 lab=sourceref}
T {wide for low Vgs, own well tied to source} 660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mmirror l=18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} -20 1800 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 20 1830 0 1 {name=l47 lab=mirrordeg}
C {lab_pin.sym} 20 1800 0 1 {name=l48 lab=vss}
T {about 1/7 of a load sink, centers vcmfb on this diode} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=Mmirrorout l=18u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l49 lab=vcmfb}
C {lab_pin.sym} 580 1800 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 620 1830 0 1 {name=l51 lab=outdeg}
C {lab_pin.sym} 620 1800 0 1 {name=l52 lab=vss}
T {about 1/7 of a load sink, centers vcmfb on this diode} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=Rmirror w=0.5e-6 l=38.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l53 lab=mirrordeg}
C {lab_pin.sym} 0 2130 0 1 {name=l54 lab=vss}
T {20k, small, because its drop with the whole tail in it adds to the floor of vcmfb} 40 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=Rmirrorout w=0.5e-6 l=38.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2070 0 1 {name=l55 lab=outdeg}
C {lab_pin.sym} 600 2130 0 1 {name=l56 lab=vss}
T {20k, small, because its drop with the whole tail in it adds to the floor of vcmfb} 640 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Ccomp model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l57 lab=vcmfb}
C {lab_pin.sym} 1200 1830 0 1 {name=l58 lab=vss}
T {2.6 pF dominant pole, 60 deg with fast transistors at 1.32 V and -20 C} 1240 1780 0 0 0.2 0.2 {}
