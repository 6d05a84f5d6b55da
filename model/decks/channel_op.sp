* cromag model: the whole channel's operating point at zero codes
.include model/decks/channel_block.inc

* ngspice tries Newton with gmin and source stepping before the ac bench's
* 60 us power-up, which it runs only where they fail. At tt, ss_cold and
* ff_hot the stepping lands on the power-up's state for a quarter of its CPU
* time. The bench checks the shares against the core block's, so a solution in
* another state fails it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 25n 40u 0
op
wrdata channel_op.txt i(vsharen) i(vsharep) v(outp) v(outn)
wrnodev channel_nodes.ic
.endc
.end
