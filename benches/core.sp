* cromag core: smaller buffer current at zero field, with the bias generator, the sensor and the next stage
.include benches/environment.inc
.include build/netlist/cromag_bias.spice
.include build/netlist/cromag_load.spice
.include build/netlist/cromag_cmfb.spice

xcore vdd 0 ibias vbn vcn vcp vbcg vbs tail d1 d2 d1 d2 outp_core outn_core cromag_core
xbias vdd 0 vbn vcn vcp vbcg vbs vgsen vbdac vbsf vbea cromag_bias
xload vdd 0 vcn outp outn vcmfb cromag_load
xcmfb vdd 0 outp outn vcm vbsf vbea vcmfb cromag_cmfb

* buffer currents: MBUF1 drives outn, MBUF2 outp
vsharen outn outn_core 0
vsharep outp outp_core 0

.control
set num_threads=1
* operating point at this corner and sample as in the ac bench (optran)
optran 1 1 1 100n 40u 0
op
let share_min_ua = 1e6 * min(i(vsharen), i(vsharep))
echo "share_min_ua = $&share_min_ua"
.endc
.end
