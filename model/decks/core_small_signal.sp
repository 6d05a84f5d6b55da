* cromag model: core block current gains, output admittance and noise from its power-up state
.include model/decks/core_block.inc
.include core_nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata core_check.txt i(vsharen) i(vsharep) v(d1) v(d2)

* Noise goes first, so that its spectra land in the plot noise1.
noise v(noisen, noisep) iin dec 10 1 1meg
setplot noise1
wrdata core_noise.txt onoise_spectrum inoise_spectrum

ac dec 10 1 10meg
wrdata core_gain.txt i(vsharen) i(vsharep)

alter iin acmag=0
alter vholdp acmag=1
alter vholdn acmag=1
ac dec 10 1 10meg
wrdata core_admittance.txt i(vsharen) i(vsharep)
.endc
.end
