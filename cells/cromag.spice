* cromag: split-drain MagFET read-out channel, top level
* code_p and code_n are bit 6 (MSB) first.

* The channel with its common-mode feedback node as two ports: the error
* amplifier's output (vcmfb_drive) and the sinks' gates (vcmfb_load). cromag
* ties them together, and the cmloop bench breaks the loop between them. In the
* same way the booster gates (sense1, sense2) are ports that cromag ties to d1
* and d2, and the boostloop bench breaks each booster loop there. The core's
* outputs (outp_core, outn_core) are ports too, so that a bench can meter the
* buffer currents on an extracted core, whose device names are not kept.
.subckt cromag_channel vdd vss ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vcmfb_drive vcmfb_load sense1 sense2
+ outp_core outn_core

* mirrors, cancellation and buffers
xcore vdd vss ibias vbn vcn vcp vbcg vbs tail d1 d2 sense1 sense2 outp_core outn_core cromag_core

* replica biases
xbias vdd vss vbn vcn vcp vbcg vbs vgsen vbdac vbsf vbea cromag_bias

* loads and common-mode loop
xload vdd vss vcn outp outn vcmfb_load cromag_load
xcmfb vdd vss outp outn vcm vbsf vbea vcmfb_drive cromag_cmfb

* Trim sinks on the drains. Icalp takes current from d1, so the buffer on d1
* carries more and outn falls, which raises Vdiff as before.
xdacp vdd vss vbdac code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0 d1 cromag_caldac
xdacn vdd vss vbdac code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 d2 cromag_caldac

* decision
xcomp vdd vss clk outp outn cmp vbn vbea cromag_comp
.ends cromag_channel

.subckt cromag vdd vss ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
xchannel vdd vss ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vcmfb vcmfb d1 d2 outp outn cromag_channel
.ends cromag
