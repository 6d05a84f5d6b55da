* cromag channel: power-up, reset, offset search with a 0.4 uA sensor offset, then input steps of +-0.5 uA
.include benches/channel.inc
.include benches/search.inc
.include benches/buffers.inc
.param supply_ramp=1

* Geometric offset of the sensor, so that the step is only right after a
* search that trimmed it: about 49 DAC steps, under half the calibration range
.param sensor_offset=0.4u

* The clock is held low for its first period (the logic needs only the edges
* at 15 us and 20 us before the start) and stops after the falling edge at
* 120 us, once the search is done.
.param clock_delay=10u clock_stop=121u

* zero field through the search (done near 110 us), then +0.5 uA and -0.5 uA
iin 0 fin pwl(0 0 124.5u 0 124.55u 0.5u 137.5u 0.5u 137.55u -0.5u)

.include benches/dac_unit.inc

.control
set num_threads=1
save v(outp) v(outn) v(done) i(vunit_replica)
+ v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
+ v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
+ @n.xbuffer1_replica.nsg13_lv_nmos[vds] @n.xbuffer1_replica.nsg13_lv_nmos[vdss]
+ @n.xbuffer2_replica.nsg13_lv_nmos[vds] @n.xbuffer2_replica.nsg13_lv_nmos[vdss]
* XSPICE sets trtol to 1 for the A devices of the logic. We take 3, as the
* offset bench does.
set xtrtol=3
tran 100n 150u 0 250n uic
let vdiff = v(outp) - v(outn)

* search waveform for the datasheet, with each logic level read at 0.5 V as below
let done_logic = v(done) gt 0.5
let code_p_word = 64*(v(code_p6) gt 0.5) + 32*(v(code_p5) gt 0.5) + 16*(v(code_p4) gt 0.5) + 8*(v(code_p3) gt 0.5) + 4*(v(code_p2) gt 0.5) + 2*(v(code_p1) gt 0.5) + 1*(v(code_p0) gt 0.5)
let code_n_word = 64*(v(code_n6) gt 0.5) + 32*(v(code_n5) gt 0.5) + 16*(v(code_n4) gt 0.5) + 8*(v(code_n3) gt 0.5) + 4*(v(code_n2) gt 0.5) + 2*(v(code_n1) gt 0.5) + 1*(v(code_n0) gt 0.5)
set wr_singlescale
set wr_vecnames
wrdata channel.txt vdiff done_logic code_p_word code_n_word

* codes the search left
meas tran done_at find v(done) at=125u
let code_p = 0
let code_n = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran bit_p find v(code_p$bit) at=125u
  meas tran bit_n find v(code_n$bit) at=125u
  let code_p = code_p + weight * (bit_p gt 0.5)
  let code_n = code_n + weight * (bit_n gt 0.5)
  let weight = weight / 2
end
let search_done = done_at gt 0.5
echo "search_done = $&search_done"
echo "code_p = $&code_p"
echo "code_n = $&code_n"

* smaller buffer margin from the start of the search to the falling edge after it
let margin1 = @n.xbuffer1_replica.nsg13_lv_nmos[vds] - @n.xbuffer1_replica.nsg13_lv_nmos[vdss]
let margin2 = @n.xbuffer2_replica.nsg13_lv_nmos[vds] - @n.xbuffer2_replica.nsg13_lv_nmos[vdss]
meas tran low1 min margin1 from=22u to=120u
meas tran low2 min margin2 from=22u to=120u
let buffer_margin_mv = 1e3 * (low1 * (low1 lt low2) + low2 * (low1 ge low2))
echo "buffer_margin_mv = $&buffer_margin_mv"

* each level read 9.5 us after its step
meas tran trimmed avg vdiff from=121u to=124u
meas tran high avg vdiff from=134u to=137u
meas tran low avg vdiff from=147u to=150u
let rt = (high - low) / 1u

* residual after the search, in output DAC steps
meas tran unit_current avg i(vunit_replica) from=121u to=124u
let dac_unit = unit_current / 64
let null_steps = abs(trimmed) / (dac_unit * rt)
echo "null_steps = $&null_steps"

* The step counts only after a search that finished and nulled the output.
let nulled = null_steps le 2
if search_done and nulled
  let step_kohm = rt / 1e3
  echo "step_kohm = $&step_kohm"
else
  echo "no step: the search did not finish or left the output more than two steps from null"
end
.endc
.end
