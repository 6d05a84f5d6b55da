* clock and both codes, each through a 1 kOhm source resistance
* clock_running gives the 100 kHz comparator clock; otherwise it is held low
.param code_p_full=0 code_n_full=0 clock_running=0

vclk clk_source 0 pulse(0 {vdd*clock_running} 5u 20n 20n 4.98u 10u)
rclk clk_source clk 1k

vcodep code_p_level 0 {vdd*code_p_full}
rcodep6 code_p_level code_p6 1k
rcodep5 code_p_level code_p5 1k
rcodep4 code_p_level code_p4 1k
rcodep3 code_p_level code_p3 1k
rcodep2 code_p_level code_p2 1k
rcodep1 code_p_level code_p1 1k
rcodep0 code_p_level code_p0 1k

vcoden code_n_level 0 {vdd*code_n_full}
rcoden6 code_n_level code_n6 1k
rcoden5 code_n_level code_n5 1k
rcoden4 code_n_level code_n4 1k
rcoden3 code_n_level code_n3 1k
rcoden2 code_n_level code_n2 1k
rcoden1 code_n_level code_n1 1k
rcoden0 code_n_level code_n0 1k
