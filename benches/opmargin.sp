* cromag opmargin: saturation margin vds - vdsat of the input stack, in mV
.include benches/channel.inc
.include benches/static.inc

iin 0 fin dc 0

* ngspice cannot address the tail's vector-named units, so replicas of one
* unit and its cascode copy that unit's terminal voltages for vdsat
egate_tail tail_gate 0 xdut.vbn 0 1
edrain_tail tail_drain 0 xdut.xcore.tail_mid 0 1
xtail_replica tail_drain tail_gate 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
egate_cascode cascode_gate 0 xdut.vcn 0 1
edrain_cascode cascode_drain 0 tail 0 1
xcascode_replica cascode_drain cascode_gate tail_drain 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

.control
set num_threads=1
op
let sensor1 = @n.xsensor.xhalf1.nsg13_lv_nmos[vds] - @n.xsensor.xhalf1.nsg13_lv_nmos[vdss]
let sensor2 = @n.xsensor.xhalf2.nsg13_lv_nmos[vds] - @n.xsensor.xhalf2.nsg13_lv_nmos[vdss]
let buffer1 = @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[vdss]
let buffer2 = @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[vdss]
let tail_unit = @n.xtail_replica.nsg13_lv_nmos[vds] - @n.xtail_replica.nsg13_lv_nmos[vdss]
let cascode_unit = @n.xcascode_replica.nsg13_lv_nmos[vds] - @n.xcascode_replica.nsg13_lv_nmos[vdss]
let margin_sensor_mv = 1e3 * (sensor1 * (sensor1 lt sensor2) + sensor2 * (sensor1 ge sensor2))
let margin_buffer_mv = 1e3 * (buffer1 * (buffer1 lt buffer2) + buffer2 * (buffer1 ge buffer2))
let margin_tail_mv = 1e3 * tail_unit
let margin_tail_cascode_mv = 1e3 * cascode_unit
echo "margin_sensor_mv = $&margin_sensor_mv"
echo "margin_buffer_mv = $&margin_buffer_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_tail_cascode_mv = $&margin_tail_cascode_mv"
let tail_v = v(tail)
let d1_v = v(d1)
let out_v = (v(outp) + v(outn)) / 2
echo "tail_v = $&tail_v"
echo "d1_v = $&d1_v"
echo "out_v = $&out_v"
.endc
.end
