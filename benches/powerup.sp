* cromag power-up at tt: its final node voltages become the benches' nodeset
.include benches/channel.inc
.include benches/static.inc
.param supply_ramp=1

iin 0 fin dc 0

.control
set num_threads=1
tran 50n 40u
wrnodev nodeset.ic
.endc
.end
