* cromag calrange: input-referred correction of each DAC at full code
.include benches/channel.inc
.include benches/static.inc

vdd vdd 0 {vdd}
.param iin_dc=0
iin 0 fin dc {iin_dc}

.control
set num_threads=1

* DC transimpedance from two input points
alterparam iin_dc=-0.5u
reset
op
let low = v(outp) - v(outn)
alterparam iin_dc=0.5u
reset
op
let high = v(outp) - v(outn)
let rt = (high - low) / 1u

* each DAC at full code against zero codes
alterparam iin_dc=0
reset
op
let zero = v(outp) - v(outn)
alterparam code_p_full=1
reset
op
let with_p = v(outp) - v(outn)
alterparam code_p_full=0
alterparam code_n_full=1
reset
op
let with_n = v(outp) - v(outn)

let pos_ua = 1e6 * (with_p - zero) / rt
let neg_ua = 1e6 * (zero - with_n) / rt
let rt_kohm = rt / 1e3
echo "pos_ua = $&pos_ua"
echo "neg_ua = $&neg_ua"
echo "rt_dc_kohm = $&rt_kohm"
.endc
.end
