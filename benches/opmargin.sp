* cromag opmargin: saturation margin vds - vdsat of the input stack, in mV
.include benches/channel.inc
.include benches/static.inc

vdd vdd 0 {vdd}
iin 0 fin dc 0

.control
set num_threads=1
op
let sensor1 = @n.xsensor.xhalf1.nsg13_lv_nmos[vds] - @n.xsensor.xhalf1.nsg13_lv_nmos[vdss]
let sensor2 = @n.xsensor.xhalf2.nsg13_lv_nmos[vds] - @n.xsensor.xhalf2.nsg13_lv_nmos[vdss]
let buffer1 = @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmbuf1.nsg13_lv_nmos[vdss]
let buffer2 = @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmbuf2.nsg13_lv_nmos[vdss]
let tail = @n.xdut.xcore.TAIL.nsg13_lv_nmos[vds] - @n.xdut.xcore.TAIL.nsg13_lv_nmos[vdss]
let cascode = @n.xdut.xcore.TAILCASCODE.nsg13_lv_nmos[vds] - @n.xdut.xcore.TAILCASCODE.nsg13_lv_nmos[vdss]
let margin_sensor_mv = 1e3 * (sensor1 * (sensor1 < sensor2) + sensor2 * (sensor1 >= sensor2))
let margin_buffer_mv = 1e3 * (buffer1 * (buffer1 < buffer2) + buffer2 * (buffer1 >= buffer2))
let margin_tail_mv = 1e3 * tail
let margin_tail_cascode_mv = 1e3 * cascode
echo "margin_sensor_mv = $&margin_sensor_mv"
echo "margin_buffer_mv = $&margin_buffer_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_tail_cascode_mv = $&margin_tail_cascode_mv"
let vtail = v(tail)
let vd1 = v(d1)
let vd2 = v(d2)
echo "tail_v = $&vtail"
echo "d1_v = $&vd1"
echo "d2_v = $&vd2"
.endc
.end
