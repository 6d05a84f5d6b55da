* cromag model: core block operating point
.include model/decks/core_block.inc

* ngspice tries Newton with gmin and source stepping first and falls back on
* a 60 us power-up transient where they fail.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 25n 40u 0
op
wrdata core_op.txt i(vsharen) i(vsharep) v(d1) v(d2) v(tail) v(vgsen) v(vbdac) v(vcn) v(vbsf) v(vbea) v(xcore.vbp) v(xcore.ibp_mid) v(xcore.ibn_mid)
wrnodev core_nodes.ic
.endc
.end
