* channel environment: sensor, reference current, common-mode reference, output loads
.include cells/magfet.spice

.param bias_scale=1
.param ref_ramp=0 ref_ramp_time=1n

xsensor d1 d2 vgsen tail fin 0 magfet

* reference from the chip's bias block, ramped with the supply in the start-up bench
iref vdd ibias pwl(0 {2.5u*bias_scale*(1-ref_ramp)} {ref_ramp_time} {2.5u*bias_scale})

* common-mode reference through its source resistance
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 10k

* 1 pF of MIM on each output
xcoutp outp 0 cap_cmim w=25.8u l=25.8u m=1
xcoutn outn 0 cap_cmim w=25.8u l=25.8u m=1
