* cromag model: comparator offset by successive approximation, decision time, preamplifier noise
.param flip_start=10u clock_running=1
.param clock_high={vdd*clock_running}

vdd vdd 0 {vdd}
.include benches/clock.inc
xcomp vdd 0 clk inp inn cmp vbn vbea cromag_comp

* vbn from one core mirror unit at its share of ibias, vbea as cromag_bias makes it
iref vdd vbn 0.625u
xref vbn vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
ibea vbea 0 0.625u
xbea vbea vbea vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1

* Each input is fed from 0.75 V through 200 kOhm with 1 pF, as from the
* channel's outputs. The flip search's current into rsearch sets the
* differential input, 10 mV for each uA of its state, so its last step is
* 0.01 mV and its span 0.64 mV, enough for the nominal die's offset.
.include benches/flip.inc
rsearch fin 0 10k
vcm cm 0 0.75
einp inp_source cm fin 0 0.5
einn inn_source cm fin 0 -0.5
rinp inp_source inp 200k
rinn inn_source inn 200k
xcinp inp 0 cap_cmim w=25.8u l=25.8u m=1
xcinn inn 0 cap_cmim w=25.8u l=25.8u m=1

* Preamplifier for .noise: its pair, tail, loads and bleed sources as
* cromag_comp has them, with the 25 fF caps on its outputs and a meter on the tail.
vstagep stage_inp 0 dc 0.75 ac 1
vstagen stage_inn 0 dc 0.75
xstage_tail1 stage_tail_meter vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
xstage_tail2 stage_tail_meter vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
vstage_tail stage_tail stage_tail_meter 0
xstage_pair_p stage_outn stage_inp stage_tail 0 sg13_lv_nmos w=16u l=4u ng=1 m=1
xstage_pair_n stage_outp stage_inn stage_tail 0 sg13_lv_nmos w=16u l=4u ng=1 m=1
xstage_load_p vdd stage_outp 0 rppd w=0.5e-6 l=30e-6 m=1 b=37
xstage_load_n vdd stage_outn 0 rppd w=0.5e-6 l=30e-6 m=1 b=37
xstage_bleed_p stage_outp vbea vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
xstage_bleed_n stage_outn vbea vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
xstage_cap_p stage_outp 0 cap_cmim w=4.1e-6 l=4.1e-6 m=1
xstage_cap_n stage_outn 0 cap_cmim w=4.1e-6 l=4.1e-6 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pair_current = i(vstage_tail) / 2
wrdata comparator_stage.txt pair_current

* Noise goes right after the operating point, so that its spectrum lands in
* the plot noise1. The output spectrum over the input spectrum is the gain.
noise v(stage_outn, stage_outp) vstagep dec 10 1k 10g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum onoise_spectrum

save v(flip_state) v(clk) v(xcomp.xa) v(xcomp.xb)
tran 20n 75u 0 100n
let offset = 0.01 * v(flip_state)
wrdata comparator_tran.txt offset v(clk) v(xcomp.xa) v(xcomp.xb)
.endc
.end
