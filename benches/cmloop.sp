* cromag cmloop: common-mode loop gain, broken at vcmfb by a Tian probe
.include benches/environment.inc
.include benches/static.inc
.include cells/cromag.spice

iin 0 fin dc 0

* the channel with vcmfb open between the error amplifier and the sinks
xdut vdd 0 ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vcmfb_drive vcmfb_load d1 d2 outp outn cromag_channel

* Tian probe: 1 V in series (first run), then 1 A into the driven side (second run)
.param tian_v=1 tian_i=0
vprobe vcmfb_drive vcmfb_load dc 0 ac {tian_v}
iprobe 0 vcmfb_drive dc 0 ac {tian_i}

* operating point as in the ac bench (optran)
.control
set num_threads=1
optran 1 1 1 25n 40u 0
ac dec 50 1 1g
alterparam tian_v=0
alterparam tian_i=1
reset
optran 1 1 1 25n 40u 0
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
