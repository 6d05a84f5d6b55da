* cromag channel: power-up, reset, offset search at zero field, then input steps of +-0.5 uA
.include benches/channel.inc
.include benches/search.inc
.param supply_ramp=1


* zero field through the search (done near 130 us), then +0.5 uA and -0.5 uA
iin 0 fin pwl(0 0 150u 0 150.05u 0.5u 180u 0.5u 180.05u -0.5u)

.control
set num_threads=1
save v(outp) v(outn) v(done) v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
+ v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
tran 100n 210u 0 250n uic
let vdiff = v(outp) - v(outn)

* read each step between a falling and the next rising clock edge
meas tran high avg vdiff from=171u to=174u
meas tran low avg vdiff from=201u to=204u
let step_kohm = (high - low) / 1u / 1e3
echo "step_kohm = $&step_kohm"

* trim the search left
meas tran done_at find v(done) at=145u
let code_p = 0
let code_n = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran bit_p find v(code_p$bit) at=145u
  meas tran bit_n find v(code_n$bit) at=145u
  let code_p = code_p + weight * (bit_p gt 0.5)
  let code_n = code_n + weight * (bit_n gt 0.5)
  let weight = weight / 2
end
let search_done = done_at gt 0.5
echo "search_done = $&search_done"
echo "code_p = $&code_p"
echo "code_n = $&code_n"
.endc
.end
