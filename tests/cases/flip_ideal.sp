* flip search around an ideal clocked comparator with a known flip current
.param vdd=1.2 flip_at=0 polarity=1 flip_start=120u
.include FLIP_INC

vclk clk 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
vfin fin 0 0

* decision latched at the rising clock edge: high while Iin is above flip_at
bsense above 0 v={polarity}*(i(vfin) - {flip_at})*1e9
aclock [%v(clk)] [clock_d] to_logic
asense [%v(above)] [above_d] to_sign
alatch above_d clock_d null null cmp_d null latch
adecision [cmp_d] [cmp] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_sign adc_bridge in_low=0 in_high=0
.model latch d_dff
.model to_analog dac_bridge out_low=0 out_high={vdd}

.control
set num_threads=1
tran 100n 185u 0 250n
set wr_singlescale
set wr_vecnames
wrdata flip.txt v(flip_state)
.endc
.end
