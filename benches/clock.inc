* 100 kHz comparator clock at clock_high: rising edge at 5 us + n 10 us, falling
* edge at n 10 us, each 20 ns long and made of five 4 ns segments. Each segment
* corner is a breakpoint, so no time step crosses more than 4 ns of an edge.
* A pulse source let the step grow to 8 ns as a quiet edge went by, and some
* mismatch samples then stopped with a time step too small while the
* comparator's clock inverter switched (see the design-failure notes). The
* waveform is the pulse's: pulse(0 clock_high 5u 20n 20n 4.98u 10u), held low
* for clock_delay first (a whole number of periods) and from clock_stop on
* (a time in the low phase).
.param clock_delay=0 clock_stop=1
vclk clock_wave 0 pwl(0 0 20n 0 5u 0
+ 5.004u {0.2*clock_high} 5.008u {0.4*clock_high} 5.012u {0.6*clock_high}
+ 5.016u {0.8*clock_high} 5.020u {clock_high} 10u {clock_high}
+ 10.004u {0.8*clock_high} 10.008u {0.6*clock_high} 10.012u {0.4*clock_high}
+ 10.016u {0.2*clock_high} 10.020u 0) r=20n td={clock_delay}
bclk clk_source 0 v=v(clock_wave)*u({clock_stop}-time)
rclk clk_source clk 1k
