* core block: cromag_core with cromag_bias, the sensor model and the reference
.include benches/environment.inc

xcore vdd 0 ibias vbn vcn vcp vbcg vbs tail d1 d2 d1 d2 outp_core outn_core cromag_core
xbias vdd 0 vbn vcn vcp vbcg vbs vgsen vbdac vbsf vbea cromag_bias

* both trim DACs on the drains, at zero codes
xdacp vdd 0 vbdac 0 0 0 0 0 0 0 d1 cromag_caldac
xdacn vdd 0 vbdac 0 0 0 0 0 0 0 d2 cromag_caldac

* Outputs held at 0.75 V through meters. MBUF1 drives outn, MBUF2 outp. The
* holds carry opposite AC for the buffers' output admittance.
vholdp outp 0 dc 0.75 ac 0
vholdn outn 0 dc 0.75 ac 0 180
vsharep outp outp_core 0
vsharen outn outn_core 0

* The meters' currents as voltages for .noise; a CCVS adds no noise of its own.
hnoisep noisep 0 vsharep 1
hnoisen noisen 0 vsharen 1

iin 0 fin dc 0 ac 1
