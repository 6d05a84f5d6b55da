* the channel in its environment
.include benches/environment.inc
.include cells/cromag.spice

xdut vdd 0 ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 cromag

* Newton's first guess, from a power-up transient at tt (make nodeset). Without
* it the channel's operating point does not converge at ss_cold.
.include build/nodeset.inc
