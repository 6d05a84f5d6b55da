* cromag model: DAC bit currents on the core block's vbdac, one bit at a time, sunk from a drain

* The bench gives vbdac, from the core block at the same corner, and dac_hold.
vdd vdd 0 {vdd}
vbdac vbdac 0 {vbdac}

* code inputs, set one at a time by the control section
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac vdd 0 vbdac code6 code5 code4 code3 code2 code1 code0 iout cromag_caldac

* drain held at d1 through a meter that reads the sunk current as positive
vhold hold 0 {dac_hold}
vdac hold iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set code_high = $&supply
let leakage = i(vdac)
wrdata dac_leakage.txt leakage
alter vcode0 dc = $code_high
op
let current = i(vdac)
wrdata dac_bit0.txt current
alter vcode0 dc = 0

alter vcode1 dc = $code_high
op
let current = i(vdac)
wrdata dac_bit1.txt current
alter vcode1 dc = 0

alter vcode2 dc = $code_high
op
let current = i(vdac)
wrdata dac_bit2.txt current
alter vcode2 dc = 0

alter vcode3 dc = $code_high
op
let current = i(vdac)
wrdata dac_bit3.txt current
alter vcode3 dc = 0

alter vcode4 dc = $code_high
op
let current = i(vdac)
wrdata dac_bit4.txt current
alter vcode4 dc = 0

alter vcode5 dc = $code_high
op
let current = i(vdac)
wrdata dac_bit5.txt current
alter vcode5 dc = 0

alter vcode6 dc = $code_high
op
let current = i(vdac)
wrdata dac_bit6.txt current
alter vcode6 dc = 0
.endc
.end
