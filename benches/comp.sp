* cromag comp: comparator with its preamplifier, offset by successive approximation, kick, gain, noise, settling
.param bias_scale=1 input_cm=0.75 search_start=10u search_first=2.56
.param clock_high={vdd}

* The latch instance decides; the second instance (clock held low) is the
* preamplifier alone, driven from ideal sources for its gain, noise and step.
* Its cmp is tied low, because an operating point can leave its SR latch in
* the middle, and the crowbar current would then count as the preamplifier's.
vdd_comp supply_comp 0 {vdd}
vdd_pre supply_pre 0 {vdd}
vdd vdd 0 {vdd}
* 100 kHz clock with the timing of benches/clock.inc, each 20 ns edge in ten
* 2 ns segments and five 4 ns breakpoints after it, driven with no source
* resistance. With clock.inc's 4 ns segments and 1k, about one mismatch
* sample in 100 stopped with a time step too small on clk or clk_b while
* the clock buffer switched.
vclk clk 0 pwl(0 0 20n 0 5u 0
+ 5.002u {0.1*clock_high} 5.004u {0.2*clock_high} 5.006u {0.3*clock_high} 5.008u {0.4*clock_high} 5.010u {0.5*clock_high}
+ 5.012u {0.6*clock_high} 5.014u {0.7*clock_high} 5.016u {0.8*clock_high} 5.018u {0.9*clock_high} 5.020u {1.0*clock_high}
+ 5.024u {clock_high} 5.028u {clock_high} 5.032u {clock_high} 5.036u {clock_high} 5.040u {clock_high} 10u {clock_high}
+ 10.002u {0.9*clock_high} 10.004u {0.8*clock_high} 10.006u {0.7*clock_high} 10.008u {0.6*clock_high} 10.010u {0.5*clock_high}
+ 10.012u {0.4*clock_high} 10.014u {0.3*clock_high} 10.016u {0.2*clock_high} 10.018u {0.1*clock_high} 10.020u {0.0*clock_high}
+ 10.024u 0 10.028u 0 10.032u 0 10.036u 0 10.040u 0) r=20n

xcomp supply_comp 0 clk inp inn cmp vbn vbea cromag_comp
xpre supply_pre 0 0 pre_inp pre_inn 0 vbn vbea cromag_comp

* vbn from one core mirror unit at its share of ibias, vbea as cromag_bias makes it
iref vdd vbn {0.625u*bias_scale}
xref vbn vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
ibea vbea 0 {0.625u*bias_scale}
xbea vbea vbea vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1

* channel outputs: 200 kOhm and 1 pF from input_cm, noiseless so that the
* .noise run sees the preamplifier alone
vcm cm 0 {input_cm}
einp inp_source cm search_state 0 0.5m
einn inn_source cm search_state 0 -0.5m
rinp inp_source inp 200k noisy=0
rinn inn_source inn 200k noisy=0
cinp inp 0 1p
cinn inn 0 1p

* Successive approximation of the differential input, as in benches/flip.inc.
* v(search_state) is the input in mV. Decision k is taken at the rising edge
* search_start + 5 us + k 10 us and moves the input by search_first/2^k, down
* where cmp is high, in a 0.5 us window after the next falling edge. Eight
* decisions leave the flip within 0.02 mV, for flips within 5.12 mV of zero.
vsearch_rate search_rate 0 pwl(0 0
+ {search_start+10.2u} 0 {search_start+10.21u} 1 {search_start+10.7u} 1 {search_start+10.71u} 0
+ {search_start+20.2u} 0 {search_start+20.21u} 0.5 {search_start+20.7u} 0.5 {search_start+20.71u} 0
+ {search_start+30.2u} 0 {search_start+30.21u} 0.25 {search_start+30.7u} 0.25 {search_start+30.71u} 0
+ {search_start+40.2u} 0 {search_start+40.21u} 0.125 {search_start+40.7u} 0.125 {search_start+40.71u} 0
+ {search_start+50.2u} 0 {search_start+50.21u} 0.0625 {search_start+50.7u} 0.0625 {search_start+50.71u} 0
+ {search_start+60.2u} 0 {search_start+60.21u} 0.03125 {search_start+60.7u} 0.03125 {search_start+60.71u} 0
+ {search_start+70.2u} 0 {search_start+70.21u} 0.015625 {search_start+70.7u} 0.015625 {search_start+70.71u} 0
+ {search_start+80.2u} 0 {search_start+80.21u} 0.0078125 {search_start+80.7u} 0.0078125 {search_start+80.71u} 0)
csearch search_state 0 1n
rsearch search_state 0 1e15
bsearch 0 search_state i={1n*search_first/0.5u} * v(search_rate) * tanh(50*(0.5 - v(cmp)/{vdd}))

* preamplifier alone: 50 mV differential step up at 2 us and back at 6 us
vpre_cm pre_cm 0 {input_cm}
vpre_in pre_inp pre_cm dc 0 ac 0.5 pwl(0 0 2u 0 2.001u 25m 6u 25m 6.001u 0)
epre_n pre_inn pre_cm pre_inp pre_cm -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* static current of the preamplifier, latch idle
op
let current_ua = -1e6 * i(vdd_pre)
echo "current_ua = $&current_ua"

* gain at 1 kHz and at the band's edge
ac dec 10 1k 1g
let gain_curve = mag(v(xpre.prep) - v(xpre.pren))
meas ac gain_1k find gain_curve at=1k
let gain = gain_1k
let band_edge = gain * 0.7071
meas ac bandwidth when gain_curve=band_edge
let bandwidth_mhz = bandwidth / 1e6
echo "gain = $&gain"
echo "bandwidth_mhz = $&bandwidth_mhz"

* Output noise over 1 kHz to 1 GHz referred by the low-frequency gain, so the
* preamplifier's own pole sets the band that the latch sees.
noise v(xpre.prep, xpre.pren) vpre_in dec 20 1k 1g
setplot noise2
let noise_mv = 1e3 * onoise_total / ac1.gain
echo "noise_mv = $&noise_mv"

save time v(clk) v(inp) v(inn) v(search_state) v(xpre.prep) v(xpre.pren)
tran 20n 92u 0 100n
wrdata comp.txt v(clk) v(inp) v(inn) v(search_state) v(xpre.prep) v(xpre.pren)

* gain over the input common mode, input_cm in mV
set gain_cm_min = 1e9
foreach level 650 700 750 800 850
  let level_v = $level / 1000
  alter vpre_cm dc = $&level_v
  ac lin 1 1k 1k
  let gain_here = mag(v(xpre.prep) - v(xpre.pren))
  echo "gain_cm$level = $&gain_here"
  if gain_here < $gain_cm_min
    set gain_cm_min = "$&gain_here"
  end
end
echo "gain_cm_min = $gain_cm_min"
.endc
.end
