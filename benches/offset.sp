* cromag offset: output offset at zero codes, the offset search, then the trimmed flip current
.include benches/channel.inc
.include benches/search.inc
.include benches/flip.inc
.param supply_ramp=1 flip_start=110u

* The trimmed flip lies within about one DAC step of zero, so the flip search
* starts at 16 nA and stops after five decisions at 1 nA. Its +-32 nA reach
* covers the 30 nA limit.
.param flip_first=16n

* The clock is held low for its first period: the logic needs only the edges
* at 15 us and 20 us after the reset and before the start.
.param clock_delay=10u

* A relative tolerance of 1e-3 halves the time points of these long runs. At
* ss_cold, samples 3 and 9 gave the same codes and flips as with 1e-4, to 1 pA.
.options reltol=1e-3

.include benches/dac_unit.inc

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(done) v(flip_state) i(vunit_replica)
+ v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
+ v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
+ i(vsharen) i(vsharep)
* XSPICE sets trtol to 1 for the A devices of the logic. A trtol of 3 cuts
* the time points by a quarter with the same codes. The default of 7 stopped
* ss_cold sample 3 with a time step too small on d1 during the supply ramp,
* and 1 us steps read the flip steps 2% high.
set xtrtol=3
tran 100n 161u 0 500n uic

* output offset at zero input and zero codes, between clock edges
let vdiff = v(outp) - v(outn)
meas tran zero avg vdiff from=31u to=34u
let output_mv = 1e3 * abs(zero)
echo "output_mv = $&output_mv"

* smaller buffer share at zero input
meas tran share1 find i(vsharen) at=34u
meas tran share2 find i(vsharep) at=34u
let share_min_ua = 1e6 * (share1 * (share1 lt share2) + share2 * (share1 ge share2))
echo "share_min_ua = $&share_min_ua"

* the input-referred DAC step is taken as the unit itself (buffer current gain 1)
let dac_unit = i(vunit_replica) / 64
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(vdd) v(done) v(flip_state) dac_unit vdiff
+ v(code_p6) v(code_p5) v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0)
+ v(code_n6) v(code_n5) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
.endc
.end
