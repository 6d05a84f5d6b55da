v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vcn}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=vcmfb}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rloadp w=1e-6 l=37.7e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {200k in 20 segments, 1u wide for matching} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rloadn w=1e-6 l=37.7e-6 model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l4 lab=outn}
T {200k in 20 segments, 1u wide for matching} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mcascp l=1u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=sinkp}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {48u, Vgs near 55 mV at ff_hot keeps the sink saturated at vcn 0.39 V} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mcascn l=1u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 580 300 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 620 330 0 1 {name=l11 lab=sinkn}
C {lab_pin.sym} 620 300 0 1 {name=l12 lab=vss}
T {48u, Vgs near 55 mV at ff_hot keeps the sink saturated at vcn 0.39 V} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Msinkp l=11.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=sinkp}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=vcmfb}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=degp}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {about 7 times the error amplifier load, 52 um2 for matching. Half the first cut's W/L, so that the sink turns down to the 0.2 uA that a full trim leaves at ff, 1.08 V, 85 C} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Msinkn l=11.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l17 lab=sinkn}
C {lab_pin.sym} 580 600 0 0 {name=l18 lab=vcmfb}
C {lab_pin.sym} 620 630 0 1 {name=l19 lab=degn}
C {lab_pin.sym} 620 600 0 1 {name=l20 lab=vss}
T {about 7 times the error amplifier load, 52 um2 for matching. Half the first cut's W/L, so that the sink turns down to the 0.2 uA that a full trim leaves at ff, 1.08 V, 85 C} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rdegp w=1e-6 l=37.7e-6 model=rppd body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l21 lab=degp}
C {lab_pin.sym} 0 930 0 1 {name=l22 lab=vss}
T {30k, cuts sink gm, offset and flicker. More drops too much of the sink's headroom at 2.4 uA} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=Rdegn w=1e-6 l=37.7e-6 model=rppd body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l23 lab=degn}
C {lab_pin.sym} 600 930 0 1 {name=l24 lab=vss}
T {30k, cuts sink gm, offset and flicker. More drops too much of the sink's headroom at 2.4 uA} 640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Cwirep model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=vss}
T {outp run to the DAC, comparator and CMFB} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=Cwiren model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1200 330 0 1 {name=l28 lab=vss}
T {outn run to the DAC, comparator and CMFB} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cwirecmfb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l29 lab=vcmfb}
C {lab_pin.sym} 1200 630 0 1 {name=l30 lab=vss}
T {vcmfb run from the error amplifier} 1240 580 0 0 0.2 0.2 {}
