* cromag model: output-node block operating point
.include model/decks/outputs_block.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata outputs_op.txt v(outp) v(outn) v(vcmfb)
wrnodev outputs_nodes.ic
.endc
.end
