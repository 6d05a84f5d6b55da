* two-pole amplifier into a loaded network, broken by a Tian probe
* The inverting amplifier (-1000, poles at 1 kHz and 2 MHz) drives x through
* 1 MOhm, and y is loaded by 1 MOhm in parallel with 2 pF. The divider halves
* the gain and adds a pole at 1 / (2 pi 0.5 MOhm 2 pF) = 159.155 kHz, so
* T = 500 / ((1 + jf/1k) (1 + jf/2M) (1 + jf/159.155k)): unity gain at
* 259.35 kHz, phase margin 180 - 89.78 - 7.39 - 58.46 = 24.37 deg.

.param tian_v=1 tian_i=0
eamp n1 0 y 0 -1000
rpole1 n1 n2 1k
cpole1 n2 0 159.155n
ebuf1 n3 0 n2 0 1
rpole2 n3 n4 1k
cpole2 n4 0 79.577p
ebuf2 n5 0 n4 0 1
rout n5 x 1meg
rin y 0 1meg
cin y 0 2p
vprobe x y dc 0 ac {tian_v}
iprobe 0 x dc 0 ac {tian_i}

.control
set num_threads=1
ac dec 50 1 1e9
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 1 1e9
let vx1 = ac1.v(x)
let ix1 = ac1.i(vprobe)
let vx2 = ac2.v(x)
let ix2 = ac2.i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata $outfile vx1 ix1 vx2 ix2
.endc
.end
