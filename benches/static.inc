* clock and both codes, each through a 1 kOhm source resistance
* clock_running gives the 100 kHz comparator clock; otherwise it is held low
.param code_p=0 code_n=0 clock_running=0

.param clock_high={vdd*clock_running}
.include benches/clock.inc
vcodep6 code_p6_level 0 {vdd*(floor(code_p/64) - 2*floor(code_p/128))}
rcodep6 code_p6_level code_p6 1k
vcodep5 code_p5_level 0 {vdd*(floor(code_p/32) - 2*floor(code_p/64))}
rcodep5 code_p5_level code_p5 1k
vcodep4 code_p4_level 0 {vdd*(floor(code_p/16) - 2*floor(code_p/32))}
rcodep4 code_p4_level code_p4 1k
vcodep3 code_p3_level 0 {vdd*(floor(code_p/8) - 2*floor(code_p/16))}
rcodep3 code_p3_level code_p3 1k
vcodep2 code_p2_level 0 {vdd*(floor(code_p/4) - 2*floor(code_p/8))}
rcodep2 code_p2_level code_p2 1k
vcodep1 code_p1_level 0 {vdd*(floor(code_p/2) - 2*floor(code_p/4))}
rcodep1 code_p1_level code_p1 1k
vcodep0 code_p0_level 0 {vdd*(floor(code_p/1) - 2*floor(code_p/2))}
rcodep0 code_p0_level code_p0 1k

vcoden6 code_n6_level 0 {vdd*(floor(code_n/64) - 2*floor(code_n/128))}
rcoden6 code_n6_level code_n6 1k
vcoden5 code_n5_level 0 {vdd*(floor(code_n/32) - 2*floor(code_n/64))}
rcoden5 code_n5_level code_n5 1k
vcoden4 code_n4_level 0 {vdd*(floor(code_n/16) - 2*floor(code_n/32))}
rcoden4 code_n4_level code_n4 1k
vcoden3 code_n3_level 0 {vdd*(floor(code_n/8) - 2*floor(code_n/16))}
rcoden3 code_n3_level code_n3 1k
vcoden2 code_n2_level 0 {vdd*(floor(code_n/4) - 2*floor(code_n/8))}
rcoden2 code_n2_level code_n2 1k
vcoden1 code_n1_level 0 {vdd*(floor(code_n/2) - 2*floor(code_n/4))}
rcoden1 code_n1_level code_n1 1k
vcoden0 code_n0_level 0 {vdd*(floor(code_n/1) - 2*floor(code_n/2))}
rcoden0 code_n0_level code_n0 1k
