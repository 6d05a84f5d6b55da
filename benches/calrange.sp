* cromag calrange: input-referred correction of each DAC at full code
.include benches/channel.inc
.include benches/static.inc

.param iin_dc=0
iin 0 fin dc {iin_dc}

.control
set num_threads=1

* op1, op2: DC transimpedance from two input points
alterparam iin_dc=-0.5u
reset
op
alterparam iin_dc=0.5u
reset
op

* op3 to op5: zero codes, then each DAC at full code
alterparam iin_dc=0
reset
op
alterparam code_p_full=1
reset
op
alterparam code_p_full=0
alterparam code_n_full=1
reset
op

let rt = (op2.v(outp) - op2.v(outn) - op1.v(outp) + op1.v(outn)) / 1u
let zero = op3.v(outp) - op3.v(outn)
let pos_ua = 1e6 * (op4.v(outp) - op4.v(outn) - zero) / rt
let neg_ua = 1e6 * (zero - op5.v(outp) + op5.v(outn)) / rt
let rt_kohm = rt / 1e3
echo "pos_ua = $&pos_ua"
echo "neg_ua = $&neg_ua"
echo "rt_dc_kohm = $&rt_kohm"
.endc
.end
