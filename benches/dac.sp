* cromag dac: one trim DAC with its reference, drain held at d1's level, each bit alone
.include cells/cromag.spice
.param bias_scale=1

vdd vdd 0 {vdd}

* reference current as the environment makes it, then a copy of the core's
* reference diode (4 units with their cascodes) for vbn
gref_seed ref_diode 0 vdd 0 {2.5u*bias_scale/vdd}
xref_diode ref_diode ref_diode vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
xref_out ibias ref_diode vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
xrin ibias vbn 0 rppd w=1e-6 l=10e-6 m=1 b=0
xrefc3 vbn vcn ref_mid 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xrefc2 vbn vcn ref_mid 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xrefc1 vbn vcn ref_mid 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xrefc0 vbn vcn ref_mid 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xref3 ref_mid vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
xref2 ref_mid vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
xref1 ref_mid vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
xref0 ref_mid vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1

xbias vdd 0 vbn vcn vcp vbcg vbs vgsen vbdac vbsf vbea cromag_bias

* The DAC's drain sits at dref, where the boosters hold d1 and d2.
xdac vdd 0 vbdac code6 code5 code4 code3 code2 code1 code0 drain cromag_caldac
edrain drain_level 0 xbias.dref 0 1
vdrain drain_level drain 0

* codes through their 1 kOhm source resistance
vcode6 code6_level 0 0
rcode6 code6_level code6 1k
vcode5 code5_level 0 0
rcode5 code5_level code5 1k
vcode4 code4_level 0 0
rcode4 code4_level code4 1k
vcode3 code3_level 0 0
rcode3 code3_level code3 1k
vcode2 code2_level 0 0
rcode2 code2_level code2 1k
vcode1 code1_level 0 0
rcode1 code1_level code1 1k
vcode0 code0_level 0 0
rcode0 code0_level code0 1k

* Code 0, each bit alone, then full code. The bits share nothing but vbdac and
* the held drain, so any code's current is code 0 plus its bits' steps.
.control
set num_threads=1
op
let level = v(vdd)
set high = "$&level"
let current = i(vdrain)
let drain_v = v(drain)
echo "code current drain" > dac.txt
echo "0 $&current $&drain_v" >> dac.txt

alter vcode0 dc = $high
op
let current = i(vdrain)
echo "1 $&current $&v(drain)" >> dac.txt
alter vcode0 dc = 0

alter vcode1 dc = $high
op
let current = i(vdrain)
echo "2 $&current $&v(drain)" >> dac.txt
alter vcode1 dc = 0

alter vcode2 dc = $high
op
let current = i(vdrain)
echo "4 $&current $&v(drain)" >> dac.txt
alter vcode2 dc = 0

alter vcode3 dc = $high
op
let current = i(vdrain)
echo "8 $&current $&v(drain)" >> dac.txt
alter vcode3 dc = 0

alter vcode4 dc = $high
op
let current = i(vdrain)
echo "16 $&current $&v(drain)" >> dac.txt
alter vcode4 dc = 0

alter vcode5 dc = $high
op
let current = i(vdrain)
echo "32 $&current $&v(drain)" >> dac.txt
alter vcode5 dc = 0

alter vcode6 dc = $high
op
let current = i(vdrain)
echo "64 $&current $&v(drain)" >> dac.txt

alter vcode5 dc = $high
alter vcode4 dc = $high
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
op
let current = i(vdrain)
echo "127 $&current $&v(drain)" >> dac.txt
.endc
.end
