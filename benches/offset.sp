* cromag offset: power-up, untrimmed flip, offset search, trimmed flip, and the smaller buffer share
.include benches/channel.inc
.include benches/search.inc
.param reset_release=212u start_rise=222u supply_ramp=1


* zero input, untrimmed ramp of 10 nA/us (100 nA a decision), zero input through
* the search (done at 310 us), then the trimmed ramp of 0.4 nA/us (4 nA a decision),
* started at once so that the comparator never idles on a nulled input
iin 0 fin pwl(0 0 50u 0 50.05u -0.8u 210u 0.8u 210.05u 0 310.5u 0 310.55u -40n 510.5u 40n)

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(cmp) @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[ids]
+ i(v.xsensor.vfield)
tran 100n 511u 0 250n uic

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
