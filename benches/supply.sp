* cromag supply: idle supply current with the sensor and the ibias pin current,
* comparator clocked at 100 kHz, after power-up
.include benches/channel.inc
.include benches/static.inc
.param clock_running=1 supply_ramp=1

* the clock starts at 25 us, a period and a half before the average
.param clock_delay=20u

iin 0 fin dc 0

.control
set num_threads=1
save i(vdd) i(vibias_meter)
* two whole clock periods, 30 us after the ramp
tran 100n 60u 0 250n uic
meas tran idd avg i(vdd) from=40u to=60u
meas tran iref avg i(vibias_meter) from=40u to=60u
let idd_ua = 1e6 * (iref - idd)
echo "idd_ua = $&idd_ua"
.endc
.end
