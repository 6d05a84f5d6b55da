* cromag: split-drain MagFET read-out channel, top level
* code_p and code_n are bit 6 (MSB) first.

.subckt cromag vdd vss ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0

* mirrors, cancellation and buffers
xcore vdd vss ibias vbn vcn vcp vbcg tail d1 d2 outp outn cromag_core

* replica biases
xbias vdd vss vbn vcn vcp vbcg vgsen vbdac vbsf vbea cromag_bias

* loads and common-mode loop
xload vdd vss vcn outp outn vcmfb cromag_load
xcmfb vdd vss outp outn vcm vbsf vbea vcmfb cromag_cmfb

* trim sources into the outputs
xdacp vdd vss vbdac code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0 outp cromag_caldac
xdacn vdd vss vbdac code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 outn cromag_caldac

* decision
xcomp vdd vss clk outp outn cmp cromag_comp
.ends cromag
