* cromag offset: power-up, untrimmed flip, offset search, trimmed flip, and the smaller buffer share
.include benches/channel.inc
.include benches/search.inc
.param reset_release=372u start_rise=382u supply_ramp=1


* zero input, untrimmed ramp of 5 nA/us, zero input through the search (done near
* 470 us), then the trimmed ramp of 0.2 nA/us
iin 0 fin pwl(0 0 50u 0 50.05u -0.8u 370u 0.8u 370.05u 0 480u 0 480.05u -48n 960u 48n)

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(cmp) @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[ids]
+ i(v.xsensor.vfield)
tran 20n 960u uic

* output offset at zero input and zero codes, between clock edges
let vdiff = v(outp) - v(outn)
meas tran zero avg vdiff from=41u to=44u
let output_mv = 1e3 * abs(zero)
echo "output_mv = $&output_mv"

* smaller buffer share at zero input
meas tran share1 find @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[ids] at=44u
meas tran share2 find @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[ids] at=44u
let share_min_ua = 1e6 * (share1 * (share1 lt share2) + share2 * (share1 ge share2))
echo "share_min_ua = $&share_min_ua"

let iin = i(v.xsensor.vfield)
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(cmp) iin
.endc
.end
