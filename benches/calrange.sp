* cromag calrange: input-referred correction of each DAC at full code, and its mean step
* One power-up transient holds each state for 20 us: Iin at -0.5 uA and
* +0.5 uA for the DC transimpedance, then zero codes and each DAC at full code.
* The step is judged against 8 nA times bias_scale, because vbdac follows ibias.
.include benches/channel.inc
.param supply_ramp=1

* clock held low, codes through their 1 kOhm source resistance
vclk clk_source 0 0
rclk clk_source clk 1k
vcodep code_p_level 0 pwl(0 0 100u 0 100.05u {vdd} 120u {vdd} 120.05u 0)
vcoden code_n_level 0 pwl(0 0 120u 0 120.05u {vdd})
rcodep6 code_p_level code_p6 1k
rcodep5 code_p_level code_p5 1k
rcodep4 code_p_level code_p4 1k
rcodep3 code_p_level code_p3 1k
rcodep2 code_p_level code_p2 1k
rcodep1 code_p_level code_p1 1k
rcodep0 code_p_level code_p0 1k
rcoden6 code_n_level code_n6 1k
rcoden5 code_n_level code_n5 1k
rcoden4 code_n_level code_n4 1k
rcoden3 code_n_level code_n3 1k
rcoden2 code_n_level code_n2 1k
rcoden1 code_n_level code_n1 1k
rcoden0 code_n_level code_n0 1k

vstep_nominal step_nominal 0 {8n*bias_scale}

iin 0 fin pwl(0 0 40u 0 40.05u -0.5u 60u -0.5u 60.05u 0.5u 80u 0.5u 80.05u 0)

.control
set num_threads=1
save v(outp) v(outn) v(step_nominal)
tran 100n 140u 0 250n uic
let vdiff = v(outp) - v(outn)
meas tran low avg vdiff from=55u to=60u
meas tran high avg vdiff from=75u to=80u
meas tran zero avg vdiff from=95u to=100u
meas tran with_p avg vdiff from=115u to=120u
meas tran with_n avg vdiff from=135u to=140u

let rt = (high - low) / 1u
let pos_ua = 1e6 * (with_p - zero) / rt
let neg_ua = 1e6 * (zero - with_n) / rt
let rt_kohm = rt / 1e3

* the worse of the two DACs' mean steps, in percent of nominal
let nominal = v(step_nominal)[0]
let error_p = 100 * (pos_ua * 1e-6 / 127 / nominal - 1)
let error_n = 100 * (neg_ua * 1e-6 / 127 / nominal - 1)
let step_error_pct = error_p
if abs(error_n) > abs(error_p)
  let step_error_pct = error_n
end
echo "pos_ua = $&pos_ua"
echo "neg_ua = $&neg_ua"
echo "rt_dc_kohm = $&rt_kohm"
echo "step_error_pct = $&step_error_pct"
.endc
.end
