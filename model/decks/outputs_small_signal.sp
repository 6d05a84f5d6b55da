* cromag model: output-node impedance and noise from its operating point
.include model/decks/outputs_block.inc
.include outputs_nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata outputs_check.txt v(outp) v(outn) v(vcmfb)

* Noise goes first, so that its spectrum lands in the plot noise1.
noise v(outp, outn) idiff dec 10 1 1meg
setplot noise1
wrdata outputs_noise.txt onoise_spectrum

ac dec 10 1 10meg
let zdiff = v(outp) - v(outn)
wrdata outputs_ac.txt zdiff
.endc
.end
