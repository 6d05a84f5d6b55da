* clock and both codes, each bit through a 1 kOhm source resistance
* clock_running gives the 100 kHz comparator clock; otherwise it is held low
.param code_p=0 code_n=0 clock_running=0

.param clock_high={vdd*clock_running}
.include benches/clock.inc

* Each code is a voltage, 1 V a step, that B-sources split into its bits, so
* that a DC sweep of vcode_p or vcode_n can step a DAC through its codes. At
* an integer the bits are exact, and between codes j and j + 1 they move in a
* straight line, so that a sweep in half codes starts each Newton solution
* close to its answer.
vcode_p code_p_word 0 {code_p}
vcode_n code_n_word 0 {code_n}
bcodep6 code_p6_level 0 v={vdd}*((floor((floor(v(code_p_word)))/64)-2*floor((floor(v(code_p_word)))/128))+((floor((floor(v(code_p_word))+1)/64)-2*floor((floor(v(code_p_word))+1)/128))-(floor((floor(v(code_p_word)))/64)-2*floor((floor(v(code_p_word)))/128)))*(v(code_p_word)-floor(v(code_p_word))))
rcodep6 code_p6_level code_p6 1k
bcodep5 code_p5_level 0 v={vdd}*((floor((floor(v(code_p_word)))/32)-2*floor((floor(v(code_p_word)))/64))+((floor((floor(v(code_p_word))+1)/32)-2*floor((floor(v(code_p_word))+1)/64))-(floor((floor(v(code_p_word)))/32)-2*floor((floor(v(code_p_word)))/64)))*(v(code_p_word)-floor(v(code_p_word))))
rcodep5 code_p5_level code_p5 1k
bcodep4 code_p4_level 0 v={vdd}*((floor((floor(v(code_p_word)))/16)-2*floor((floor(v(code_p_word)))/32))+((floor((floor(v(code_p_word))+1)/16)-2*floor((floor(v(code_p_word))+1)/32))-(floor((floor(v(code_p_word)))/16)-2*floor((floor(v(code_p_word)))/32)))*(v(code_p_word)-floor(v(code_p_word))))
rcodep4 code_p4_level code_p4 1k
bcodep3 code_p3_level 0 v={vdd}*((floor((floor(v(code_p_word)))/8)-2*floor((floor(v(code_p_word)))/16))+((floor((floor(v(code_p_word))+1)/8)-2*floor((floor(v(code_p_word))+1)/16))-(floor((floor(v(code_p_word)))/8)-2*floor((floor(v(code_p_word)))/16)))*(v(code_p_word)-floor(v(code_p_word))))
rcodep3 code_p3_level code_p3 1k
bcodep2 code_p2_level 0 v={vdd}*((floor((floor(v(code_p_word)))/4)-2*floor((floor(v(code_p_word)))/8))+((floor((floor(v(code_p_word))+1)/4)-2*floor((floor(v(code_p_word))+1)/8))-(floor((floor(v(code_p_word)))/4)-2*floor((floor(v(code_p_word)))/8)))*(v(code_p_word)-floor(v(code_p_word))))
rcodep2 code_p2_level code_p2 1k
bcodep1 code_p1_level 0 v={vdd}*((floor((floor(v(code_p_word)))/2)-2*floor((floor(v(code_p_word)))/4))+((floor((floor(v(code_p_word))+1)/2)-2*floor((floor(v(code_p_word))+1)/4))-(floor((floor(v(code_p_word)))/2)-2*floor((floor(v(code_p_word)))/4)))*(v(code_p_word)-floor(v(code_p_word))))
rcodep1 code_p1_level code_p1 1k
bcodep0 code_p0_level 0 v={vdd}*((floor((floor(v(code_p_word)))/1)-2*floor((floor(v(code_p_word)))/2))+((floor((floor(v(code_p_word))+1)/1)-2*floor((floor(v(code_p_word))+1)/2))-(floor((floor(v(code_p_word)))/1)-2*floor((floor(v(code_p_word)))/2)))*(v(code_p_word)-floor(v(code_p_word))))
rcodep0 code_p0_level code_p0 1k

bcoden6 code_n6_level 0 v={vdd}*((floor((floor(v(code_n_word)))/64)-2*floor((floor(v(code_n_word)))/128))+((floor((floor(v(code_n_word))+1)/64)-2*floor((floor(v(code_n_word))+1)/128))-(floor((floor(v(code_n_word)))/64)-2*floor((floor(v(code_n_word)))/128)))*(v(code_n_word)-floor(v(code_n_word))))
rcoden6 code_n6_level code_n6 1k
bcoden5 code_n5_level 0 v={vdd}*((floor((floor(v(code_n_word)))/32)-2*floor((floor(v(code_n_word)))/64))+((floor((floor(v(code_n_word))+1)/32)-2*floor((floor(v(code_n_word))+1)/64))-(floor((floor(v(code_n_word)))/32)-2*floor((floor(v(code_n_word)))/64)))*(v(code_n_word)-floor(v(code_n_word))))
rcoden5 code_n5_level code_n5 1k
bcoden4 code_n4_level 0 v={vdd}*((floor((floor(v(code_n_word)))/16)-2*floor((floor(v(code_n_word)))/32))+((floor((floor(v(code_n_word))+1)/16)-2*floor((floor(v(code_n_word))+1)/32))-(floor((floor(v(code_n_word)))/16)-2*floor((floor(v(code_n_word)))/32)))*(v(code_n_word)-floor(v(code_n_word))))
rcoden4 code_n4_level code_n4 1k
bcoden3 code_n3_level 0 v={vdd}*((floor((floor(v(code_n_word)))/8)-2*floor((floor(v(code_n_word)))/16))+((floor((floor(v(code_n_word))+1)/8)-2*floor((floor(v(code_n_word))+1)/16))-(floor((floor(v(code_n_word)))/8)-2*floor((floor(v(code_n_word)))/16)))*(v(code_n_word)-floor(v(code_n_word))))
rcoden3 code_n3_level code_n3 1k
bcoden2 code_n2_level 0 v={vdd}*((floor((floor(v(code_n_word)))/4)-2*floor((floor(v(code_n_word)))/8))+((floor((floor(v(code_n_word))+1)/4)-2*floor((floor(v(code_n_word))+1)/8))-(floor((floor(v(code_n_word)))/4)-2*floor((floor(v(code_n_word)))/8)))*(v(code_n_word)-floor(v(code_n_word))))
rcoden2 code_n2_level code_n2 1k
bcoden1 code_n1_level 0 v={vdd}*((floor((floor(v(code_n_word)))/2)-2*floor((floor(v(code_n_word)))/4))+((floor((floor(v(code_n_word))+1)/2)-2*floor((floor(v(code_n_word))+1)/4))-(floor((floor(v(code_n_word)))/2)-2*floor((floor(v(code_n_word)))/4)))*(v(code_n_word)-floor(v(code_n_word))))
rcoden1 code_n1_level code_n1 1k
bcoden0 code_n0_level 0 v={vdd}*((floor((floor(v(code_n_word)))/1)-2*floor((floor(v(code_n_word)))/2))+((floor((floor(v(code_n_word))+1)/1)-2*floor((floor(v(code_n_word))+1)/2))-(floor((floor(v(code_n_word)))/1)-2*floor((floor(v(code_n_word)))/2)))*(v(code_n_word)-floor(v(code_n_word))))
rcoden0 code_n0_level code_n0 1k
