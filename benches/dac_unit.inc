* DAC unit: 64 units on the DACs' own bias with their switch, drain at d1, as
* wide as the MSB so that their own mismatch stays small; i(vunit_replica)/64
egate_unit unit_gate 0 xdut.vbdac 0 1
eunit_drain unit_top 0 d1 0 1
vunit_replica unit_top unit_drain 0
xunit_replica unit_drain unit_gate unit_source 0 sg13_lv_nmos w=128u l=32u ng=64 m=1
xunit_switch unit_source vdd 0 0 sg13_lv_nmos w=16u l=0.5u ng=1 m=1
