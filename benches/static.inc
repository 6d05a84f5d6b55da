* clock and both codes, each bit through a 1 kOhm source resistance
* clock_running gives the 100 kHz comparator clock; otherwise it is held low
.param code_p=0 code_n=0 clock_running=0

.param clock_high={vdd*clock_running}
.include benches/clock.inc

* Each code is a voltage, 1 V a step, that B-sources split into its bits, so
* that a deck can set a code with one alter. The quarter step keeps a level a
* hair under a whole code on that code.
vcode_p code_p_word 0 {code_p}
vcode_n code_n_word 0 {code_n}
bcodep6 code_p6_level 0 v={vdd}*(floor((v(code_p_word)+0.25)/64) - 2*floor((v(code_p_word)+0.25)/128))
rcodep6 code_p6_level code_p6 1k
bcodep5 code_p5_level 0 v={vdd}*(floor((v(code_p_word)+0.25)/32) - 2*floor((v(code_p_word)+0.25)/64))
rcodep5 code_p5_level code_p5 1k
bcodep4 code_p4_level 0 v={vdd}*(floor((v(code_p_word)+0.25)/16) - 2*floor((v(code_p_word)+0.25)/32))
rcodep4 code_p4_level code_p4 1k
bcodep3 code_p3_level 0 v={vdd}*(floor((v(code_p_word)+0.25)/8) - 2*floor((v(code_p_word)+0.25)/16))
rcodep3 code_p3_level code_p3 1k
bcodep2 code_p2_level 0 v={vdd}*(floor((v(code_p_word)+0.25)/4) - 2*floor((v(code_p_word)+0.25)/8))
rcodep2 code_p2_level code_p2 1k
bcodep1 code_p1_level 0 v={vdd}*(floor((v(code_p_word)+0.25)/2) - 2*floor((v(code_p_word)+0.25)/4))
rcodep1 code_p1_level code_p1 1k
bcodep0 code_p0_level 0 v={vdd}*(floor((v(code_p_word)+0.25)/1) - 2*floor((v(code_p_word)+0.25)/2))
rcodep0 code_p0_level code_p0 1k

bcoden6 code_n6_level 0 v={vdd}*(floor((v(code_n_word)+0.25)/64) - 2*floor((v(code_n_word)+0.25)/128))
rcoden6 code_n6_level code_n6 1k
bcoden5 code_n5_level 0 v={vdd}*(floor((v(code_n_word)+0.25)/32) - 2*floor((v(code_n_word)+0.25)/64))
rcoden5 code_n5_level code_n5 1k
bcoden4 code_n4_level 0 v={vdd}*(floor((v(code_n_word)+0.25)/16) - 2*floor((v(code_n_word)+0.25)/32))
rcoden4 code_n4_level code_n4 1k
bcoden3 code_n3_level 0 v={vdd}*(floor((v(code_n_word)+0.25)/8) - 2*floor((v(code_n_word)+0.25)/16))
rcoden3 code_n3_level code_n3 1k
bcoden2 code_n2_level 0 v={vdd}*(floor((v(code_n_word)+0.25)/4) - 2*floor((v(code_n_word)+0.25)/8))
rcoden2 code_n2_level code_n2 1k
bcoden1 code_n1_level 0 v={vdd}*(floor((v(code_n_word)+0.25)/2) - 2*floor((v(code_n_word)+0.25)/4))
rcoden1 code_n1_level code_n1 1k
bcoden0 code_n0_level 0 v={vdd}*(floor((v(code_n_word)+0.25)/1) - 2*floor((v(code_n_word)+0.25)/2))
rcoden0 code_n0_level code_n0 1k
