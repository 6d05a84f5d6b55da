* cromag model: comparator offset by successive approximation, decision time, input-stage noise
.param flip_start=10u clock_running=1
.param clock_high={vdd*clock_running}

vdd vdd 0 {vdd}
.include benches/clock.inc
xcomp vdd 0 clk inp inn cmp cromag_comp

* Each input is fed from 0.75 V through 200 kOhm with 1 pF, as from the
* channel's outputs. The flip search's current into rsearch sets the
* differential input, 100 mV for each uA of its state.
.include benches/flip.inc
rsearch fin 0 100k
vcm cm 0 0.75
einp inp_source cm fin 0 0.5
einn inn_source cm fin 0 -0.5
rinp inp_source inp 200k
rinn inn_source inn 200k
xcinp inp 0 cap_cmim w=25.8u l=25.8u m=1
xcinn inn 0 cap_cmim w=25.8u l=25.8u m=1

* Input stage for .noise: the pair and its tail as the latch has them while
* clk is high, drains held at vdd through meters at the start of a decision.
vstage_supply stage_supply 0 {vdd}
vstagep stage_inp 0 dc 0.75 ac 1
vstagen stage_inn 0 dc 0.75
vdrainp stage_supply stage_xa 0
vdrainn stage_supply stage_xb 0
xstage_tail stage_tail stage_supply 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1
xstage_pair_p stage_xa stage_inp stage_tail 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xstage_pair_n stage_xb stage_inn stage_tail 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
hstagep stage_outp 0 vdrainp 1
hstagen stage_outn 0 vdrainn 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata comparator_stage.txt i(vdrainp) i(vdrainn)

* Noise goes right after the operating point, so that its spectrum lands in
* the plot noise1.
noise v(stage_outp, stage_outn) vstagep dec 10 1k 10g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum

save v(flip_state) v(clk) v(xcomp.xa) v(xcomp.xb)
tran 20n 75u 0 100n
let offset = 0.1 * v(flip_state)
wrdata comparator_tran.txt offset v(clk) v(xcomp.xa) v(xcomp.xb)
.endc
.end
