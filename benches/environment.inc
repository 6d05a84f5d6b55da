* channel environment: sensor, reference current, common-mode reference, output loads
.include cells/magfet.spice

.param bias_scale=1 supply_ramp=0 sensor_offset=0

* supply, powered up over 10 us where supply_ramp is 1
vdd vdd 0 pwl(0 {vdd*(1-supply_ramp)} 10u {vdd})

xsensor d1 d2 vgsen tail fin 0 magfet offset={sensor_offset}

* Reference from the chip's bias block: a PMOS mirror on its own supply, so the
* pin can never be pushed above vdd. Its seed scales with that supply and is
* exact at full supply. The meter gives the pin current, which the supply bench
* adds to the channel's own.
vref_supply ref_vdd 0 pwl(0 {vdd*(1-supply_ramp)} 10u {vdd})
gref_seed ref_diode 0 ref_vdd 0 {2.5u*bias_scale/vdd}
xref_diode ref_diode ref_diode ref_vdd ref_vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
xref_out ibias_source ref_diode ref_vdd ref_vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
vibias_meter ibias_source ibias 0

* common-mode reference through its source resistance
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 10k

* 1 pF of MIM on each output
xcoutp outp 0 cap_cmim w=25.8u l=25.8u m=1
xcoutn outn 0 cap_cmim w=25.8u l=25.8u m=1
