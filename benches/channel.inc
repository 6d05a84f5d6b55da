* the channel in its environment
.include benches/environment.inc
.include cells/cromag.spice

* The channel tied as cromag ties it, with a meter between each core output and
* its output net for the buffer shares.
xdut vdd 0 ibias vcm vgsen tail d1 d2 outp outn clk cmp
+ code_p6 code_p5 code_p4 code_p3 code_p2 code_p1 code_p0
+ code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0 vcmfb vcmfb d1 d2 outp_core outn_core cromag_channel
vsharep outp outp_core 0
vsharen outn outn_core 0
