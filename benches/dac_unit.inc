* DAC unit: 64 units on the DACs' own bias, drain at the outputs' common mode,
* as wide as the MSB so that its own mismatch stays small; i(vunit_replica)/64
egate_unit unit_gate 0 xdut.vbdac 0 1
xunit_replica unit_drain unit_gate vdd vdd sg13_lv_pmos w=32u l=4u ng=64 m=1
vunit_replica unit_drain 0 0.75
