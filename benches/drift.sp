* cromag drift: offset search at 27 C, then the flip current at 0 C and 70 C with the codes held
.include benches/channel.inc
.include benches/flip.inc
.param supply_ramp=1 held=0

* A looser relative tolerance than the header's 1e-4 saves time points in this
* long run, which holds three flip searches. With 1e-3 sample 4 stopped with a
* time step too small just after a rising clock edge, so we take 5e-4. Some
* offset runs at ss_cold stopped at a clock edge with 1e-3, so the offset bench
* itself keeps the header's 1e-4.
.options reltol=5e-4

* no flip search while the offset search runs
.param flip_start=1

* The search logic runs in Icarus, which cannot be started twice in one
* ngspice run, so the held runs leave it out and set code_p and code_n of
* static.inc by alterparam.
.if (held == 0)
.include benches/search.inc
.else
.include benches/static.inc
.endif
.param clock_running=1

* The clock is held low for its first period. The search needs only the edges
* at 15 us and 20 us before its start, and the held runs' flip search starts
* at 25 us.
.param clock_delay=10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(done) v(flip_state)
+ v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
+ v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
* XSPICE sets trtol to 1 for the A devices of the logic. We take 3, as the
* offset bench does.
set xtrtol=3
tran 100n 116u 0 500n uic
wrdata drift_search.txt v(vdd) v(done)
+ v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
+ v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)

* codes found at 27 C
let code_p = 0
let code_n = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran bit_p find v(code_p$bit) at=115u
  meas tran bit_n find v(code_n$bit) at=115u
  let code_p = code_p + weight * (bit_p gt 0.5)
  let code_n = code_n + weight * (bit_n gt 0.5)
  let weight = weight / 2
end

* held runs, each powered up anew at its own temperature
alterparam held=1
alterparam code_p=$&code_p
alterparam code_n=$&code_n
alterparam flip_start=20u
foreach temperature 0 70
  reset
  option temp=$temperature
  delete all
  save v(vdd) v(flip_state)
  + v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
  + v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
  tran 100n 81u 0 500n uic
  wrdata drift_{$temperature}.txt v(vdd) v(flip_state)
  + v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
  + v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
end
.endc
.end
