* cromag cm: output common mode for 50 us after the outputs are let go from vdd and from 0 V
.include benches/channel.inc
.include benches/static.inc
.param supply_ramp=1

iin 0 fin dc 0

* The outputs are held at cm_start (ramped with the supply) through 1 kOhm
* while the channel powers up from zero, then let go at 20 us, so every other
* node starts from its working state. An operating point with the outputs set
* by .ic did not always converge at ss_cold, and ngspice's fallback to a
* transient then drops the .ic without an error.
.param cm_start={vdd} release=20u
vhold hold 0 pwl(0 1 {release} 1 {release+100n} 0)
vhold_level hold_level 0 pwl(0 {cm_start*(1-supply_ramp)} 10u {cm_start})
bholdp outp hold_level i = v(hold) * v(outp, hold_level) / 1k
bholdn outn hold_level i = v(hold) * v(outn, hold_level) / 1k

* Steps up to 500 ns in place of 100 ns take about a quarter less CPU with the
* same vcm_error. With a relative tolerance of 1e-3 as well, the CMFB fault's
* run at ss_cold stopped with a time step too small on d1 during the supply
* ramp, so the tolerance stays at 1e-4.

.control
set num_threads=1
save v(outp) v(outn) i(vsharen) i(vsharep)
set wr_singlescale
set wr_vecnames

tran 50n 70u 0 500n uic
let share1 = i(vsharen)
let share2 = i(vsharep)
wrdata cm_high.txt v(outp) v(outn) share1 share2

alterparam cm_start=0
reset
tran 50n 70u 0 500n uic
let share1 = i(vsharen)
let share2 = i(vsharep)
wrdata cm_low.txt v(outp) v(outn) share1 share2
.endc
.end
