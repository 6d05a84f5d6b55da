* cromag cm: output common mode after 60 us, started with the outputs at vdd and at 0 V
.include benches/channel.inc
.include benches/static.inc

iin 0 fin dc 0

* the start clamps only the outputs; every other node starts from its operating point
.param cm_start={vdd}
.ic v(outp)={cm_start} v(outn)={cm_start}

.control
set num_threads=1
save v(outp) v(outn) @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames

tran 20n 60u
let share1 = @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[ids]
let share2 = @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[ids]
wrdata cm_high.txt v(outp) v(outn) share1 share2

alterparam cm_start=0
reset
tran 20n 60u
let share1 = @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[ids]
let share2 = @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[ids]
wrdata cm_low.txt v(outp) v(outn) share1 share2
.endc
.end
