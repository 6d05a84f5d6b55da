* cromag opmargin: saturation margin vds - vdsat of the input stack and its sources, in mV
.include benches/channel.inc
.include benches/static.inc
.include benches/buffers.inc

iin 0 fin dc 0

* A replica of one unit and of its cascode copies that unit's terminal
* voltages for vdsat, because the units of an extracted core have no names. The
* PMOS unit replica carries its own degeneration resistor, so its source finds
* its own level.
egate_tail tail_gate 0 xdut.vbn 0 1
edrain_tail tail_drain 0 xdut.xcore.tail_mid 0 1
xtail_replica tail_drain tail_gate 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1
egate_tail_cascode tail_cascode_gate 0 xdut.vcn 0 1
edrain_tail_cascode tail_cascode_drain 0 tail 0 1
xtail_cascode_replica tail_cascode_drain tail_cascode_gate tail_drain 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

egate_ibp ibp_gate 0 xdut.xcore.vbp 0 1
xrdeg_ibp vdd ibp_source 0 rppd w=0.5e-6 l=20e-6 m=1 b=10
edrain_ibp ibp_drain 0 xdut.xcore.ibp_mid 0 1
xibp_replica ibp_drain ibp_gate ibp_source vdd sg13_lv_pmos w=6u l=6u ng=1 m=1
egate_ibp_cascode ibp_cascode_gate 0 xdut.vcp 0 1
edrain_ibp_cascode ibp_cascode_drain 0 d1 0 1
xibp_cascode_replica ibp_cascode_drain ibp_cascode_gate ibp_drain vdd sg13_lv_pmos w=10u l=1u ng=1 m=1

xrdeg_ibn vdd ibn_source 0 rppd w=0.5e-6 l=20e-6 m=1 b=10
edrain_ibn ibn_drain 0 xdut.xcore.ibn_mid 0 1
xibn_replica ibn_drain ibp_gate ibn_source vdd sg13_lv_pmos w=6u l=6u ng=1 m=1
edrain_ibn_cascode ibn_cascode_drain 0 d2 0 1
xibn_cascode_replica ibn_cascode_drain ibp_cascode_gate ibn_drain vdd sg13_lv_pmos w=10u l=1u ng=1 m=1

* operating point as in the ac bench (optran)
.control
set num_threads=1
optran 1 1 1 25n 40u 0
op

define margin(drain, edge) 1e3 * (drain - edge)
let sensor1 = margin(@n.xsensor.xhalf1.nsg13_lv_nmos[vds], @n.xsensor.xhalf1.nsg13_lv_nmos[vdss])
let sensor2 = margin(@n.xsensor.xhalf2.nsg13_lv_nmos[vds], @n.xsensor.xhalf2.nsg13_lv_nmos[vdss])
let tail_unit = margin(@n.xtail_replica.nsg13_lv_nmos[vds], @n.xtail_replica.nsg13_lv_nmos[vdss])
let tail_cascode = margin(@n.xtail_cascode_replica.nsg13_lv_nmos[vds], @n.xtail_cascode_replica.nsg13_lv_nmos[vdss])
let ibp_unit = margin(@n.xibp_replica.nsg13_lv_pmos[vds], @n.xibp_replica.nsg13_lv_pmos[vdss])
let ibp_cascode = margin(@n.xibp_cascode_replica.nsg13_lv_pmos[vds], @n.xibp_cascode_replica.nsg13_lv_pmos[vdss])
let ibn_unit = margin(@n.xibn_replica.nsg13_lv_pmos[vds], @n.xibn_replica.nsg13_lv_pmos[vdss])
let ibn_cascode = margin(@n.xibn_cascode_replica.nsg13_lv_pmos[vds], @n.xibn_cascode_replica.nsg13_lv_pmos[vdss])
let buffer1 = margin(@n.xbuffer1_replica.nsg13_lv_nmos[vds], @n.xbuffer1_replica.nsg13_lv_nmos[vdss])
let buffer2 = margin(@n.xbuffer2_replica.nsg13_lv_nmos[vds], @n.xbuffer2_replica.nsg13_lv_nmos[vdss])
let sinkp = margin(@n.xdut.xload.xmsinkp.nsg13_lv_nmos[vds], @n.xdut.xload.xmsinkp.nsg13_lv_nmos[vdss])
let sinkn = margin(@n.xdut.xload.xmsinkn.nsg13_lv_nmos[vds], @n.xdut.xload.xmsinkn.nsg13_lv_nmos[vdss])
let sink_cascodep = margin(@n.xdut.xload.xmcascp.nsg13_lv_nmos[vds], @n.xdut.xload.xmcascp.nsg13_lv_nmos[vdss])
let sink_cascoden = margin(@n.xdut.xload.xmcascn.nsg13_lv_nmos[vds], @n.xdut.xload.xmcascn.nsg13_lv_nmos[vdss])

* worst of each group
define lower(first, second) (first lt second) * first + (first ge second) * second
let margin_sensor_mv = lower(sensor1, sensor2)
let margin_tail_mv = lower(tail_unit, tail_cascode)
let margin_cancellation_mv = lower(lower(ibp_unit, ibp_cascode), lower(ibn_unit, ibn_cascode))
let margin_buffer_mv = lower(buffer1, buffer2)
let margin_output_sink_mv = lower(lower(sinkp, sinkn), lower(sink_cascodep, sink_cascoden))
echo "margin_sensor_mv = $&margin_sensor_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "margin_cancellation_mv = $&margin_cancellation_mv"
echo "margin_buffer_mv = $&margin_buffer_mv"
echo "margin_output_sink_mv = $&margin_output_sink_mv"
echo "each device: sensor $&sensor1 $&sensor2, tail $&tail_unit $&tail_cascode, ibp $&ibp_unit $&ibp_cascode, ibn $&ibn_unit $&ibn_cascode, buffer $&buffer1 $&buffer2, sink $&sinkp $&sinkn, sink cascode $&sink_cascodep $&sink_cascoden"

let tail_v = v(tail)
let d1_v = v(d1)
let d2_v = v(d2)
let out_v = (v(outp) + v(outn)) / 2
echo "tail_v = $&tail_v"
echo "d1_v = $&d1_v"
echo "d2_v = $&d2_v"
echo "out_v = $&out_v"
.endc
.end
