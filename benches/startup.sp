* cromag startup: 10 us supply ramp, reference ramped with it
.include benches/channel.inc
.include benches/static.inc
.param supply_ramp=1

iin 0 fin dc 0

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 100u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn)
.endc
.end
