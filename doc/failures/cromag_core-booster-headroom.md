# cromag_core: booster loop and the sensor's drain window

With the booster's source on the tail, the sensor's Vds was exactly one booster Vgs at 0.31 uA. That Vgs falls from 0.324 V at ss_cold to 0.186 V at ff_hot_low, while the halves' vdss rises from 0.139 V to 0.185 V, so the halves lost their margin when hot and the Ibp cascodes went 68 mV into triode at ss_cold with bias_scale 1.2 (scratch op at each corner, optran before op). A booster whose current returns into the tail cannot sit below it, so no sizing of that one device fixes both ends.

We moved the boosters' sources to a new node, vbs, held by two booster replicas in cromag_bias whose gates sit on dref. dref is vgsen less the Vgs of sensor-type followers at a much lower density, so dref - tail follows the sensor's edge. Two booster-load units in the core return the boosters' current into the tail, so the sensor halves keep 10 uA. A single 128u-wide follower in a scratch deck gave dref 43 mV higher than eight 16u units of the same total width, so the schematic keeps sensor-half geometry and a 24k resistor above the vgsen diode lifts dref by 15 mV.

The follower's edge tracks with a steeper slope than the window allows. At ff_hot the window between the sensor (50 mV past its edge) and the buffers is only about 40 mV wide at bias_scale 1.2, and at ss_cold with bias_scale 0.8 the sensor keeps 52 mV. With these cells the opmargin bench (signoff sim, schematic) found the tail cascode 4.0 mV and the load's output sinks 10.2 mV in triode at ff_hot with bias_scale 0.8. A smaller vcn, more vgsen followers and wider sink cascodes mended both; the attempts are in the note on the headroom at ff_hot with the bias low. An earlier try with RVCNH raised from 85k to 106k seemed to give no operating point at ff_hot, but that came from the 100 ns optran step, not from the circuit.

The booster loop itself had 39 deg at ss_cold. The vbs node degenerates the boosters a little, and 0.15 pF from each g1, g2 to vss gave 68 to 69 deg at tt, ss_cold and ff_hot with 0.5 pF of wiring on each drain (boostloop bench on the schematic core). On the extracted core the CI run of commit 23f8c0b gives 61.7 to 62.3 deg. In scratch runs 75 fF gave 61 deg and 0.3 pF gave 76 deg at a unity gain of 1.4 MHz, too close to the 0.5 to 0.75 MHz output bandwidth.

While the bench was built, ngspice's `compose ... values $&a $&b` read "42.5 -4.0" as one difference and returned 38.5 as the smaller margin. The bench now takes the worst with an arithmetic minimum.
