* cromag model: the whole channel's transimpedance at 1 kHz from its operating point
.include model/decks/channel_block.inc
.include channel_nodeset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata channel_check.txt i(vsharen) i(vsharep) v(outp) v(outn)
ac lin 1 1k 1k
let vdm = v(outp) - v(outn)
wrdata channel_ac.txt vdm
.endc
.end
