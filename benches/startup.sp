* cromag startup: 10 us supply ramp, reference ramped with it
.include benches/channel.inc
.include benches/static.inc
.param supply_ramp=1

iin 0 fin dc 0

.control
set num_threads=1
save v(outp) v(outn)
* Steps up to 100 ns: ngspice would hold them to the 20 ns print step. The
* run ends 10 us past the 50 us limit.
tran 100n 60u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn)
.endc
.end
