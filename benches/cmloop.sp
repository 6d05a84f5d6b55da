* cromag cmloop: common-mode loop gain, broken at vcmfb by a Tian probe
.include benches/environment.inc
.include benches/static.inc
.include build/nodeset.inc

iin 0 fin dc 0

* The channel wired as in cells/cromag.spice, with the same instance names so
* that the nodeset applies, and vcmfb split into the error amplifier's output
* (vcmfb_drive) and the load sinks' gates (vcmfb_load).
.subckt cromag_open vdd vss ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vcmfb_drive vcmfb_load
xcore vdd vss ibias vbn vcn vcp vbcg tail d1 d2 outp outn cromag_core
xbias vdd vss vbn vcn vcp vbcg vgsen vbdac vbsf vbea cromag_bias
xload vdd vss vcn outp outn vcmfb_load cromag_load
xcmfb vdd vss outp outn vcm vbsf vbea vcmfb_drive cromag_cmfb
xdacp vdd vss vbdac code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0 outp cromag_caldac
xdacn vdd vss vbdac code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 outn cromag_caldac
xcomp vdd vss clk outp outn cmp cromag_comp
.ends cromag_open

xdut vdd 0 ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vcmfb_drive vcmfb_load cromag_open

* Tian probe: 1 V in series (first run), then 1 A into the driven side (second run)
.param tian_v=1 tian_i=0
vprobe vcmfb_drive vcmfb_load dc 0 ac {tian_v}
iprobe 0 vcmfb_drive dc 0 ac {tian_i}

.control
set num_threads=1
op
ac dec 50 1 1g
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 1 1g
let vx1 = ac1.v(vcmfb_drive)
let ix1 = ac1.i(vprobe)
let vx2 = ac2.v(vcmfb_drive)
let ix2 = ac2.i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata cmloop.txt vx1 ix1 vx2 ix2
.endc
.end
