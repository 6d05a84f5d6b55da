* cromag supply: idle supply current with the sensor, comparator clocked at 100 kHz
.include benches/channel.inc
.include benches/static.inc
.param clock_running=1

vdd vdd 0 {vdd}
iin 0 fin dc 0

.control
set num_threads=1
save i(vdd)
tran 20n 60u
meas tran idd avg i(vdd) from=20u to=60u
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end
