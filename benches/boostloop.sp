* cromag boostloop: each booster loop broken at its gate by a Tian probe
.include benches/environment.inc
.include benches/static.inc
.include cells/cromag.spice

iin 0 fin dc 0

* the channel with both booster gates (sense1, sense2) on ports of their own
xdut vdd 0 ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vcmfb vcmfb sense1 sense2 outp outn cromag_channel

* route from each drain to the sensor
xwire1 d1 0 cparasitic c=0.5p
xwire2 d2 0 cparasitic c=0.5p

* Tian probes: 1 V in series, then 1 A into the driven side, one side at a
* time; the other side's probe stays at 0 V so that its loop is closed
.param tian_v1=1 tian_i1=0 tian_v2=0 tian_i2=0
vprobe1 d1 sense1 dc 0 ac {tian_v1}
iprobe1 0 d1 dc 0 ac {tian_i1}
vprobe2 d2 sense2 dc 0 ac {tian_v2}
iprobe2 0 d2 dc 0 ac {tian_i2}

* operating point as in the ac bench (optran), given again after each reset
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

optran 1 1 1 100n 40u 0
ac dec 50 1k 1g
alterparam tian_v1=0
alterparam tian_i1=1
reset
optran 1 1 1 100n 40u 0
ac dec 50 1k 1g
let vx1 = ac1.v(d1)
let ix1 = ac1.i(vprobe1)
let vx2 = ac2.v(d1)
let ix2 = ac2.i(vprobe1)
wrdata boostloop_side1.txt vx1 ix1 vx2 ix2

alterparam tian_i1=0
alterparam tian_v2=1
reset
optran 1 1 1 100n 40u 0
ac dec 50 1k 1g
alterparam tian_v2=0
alterparam tian_i2=1
reset
optran 1 1 1 100n 40u 0
ac dec 50 1k 1g
let vx1 = ac3.v(d2)
let ix1 = ac3.i(vprobe2)
let vx2 = ac4.v(d2)
let ix2 = ac4.i(vprobe2)
wrdata boostloop_side2.txt vx1 ix1 vx2 ix2
.endc
.end
