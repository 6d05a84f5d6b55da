# cromag_cmfb: systematic common-mode offset

The first cut used a plain NMOS mirror (w=2u l=8u) under the error amplifier pair, and the outputs settled 9 to 20 mV above vcm with only 28 dB of loop gain. The cause was the mirror. vcmfb had to sit about 0.2 V above the mirror diode to drive the load sinks, and with roughly 11 MOhm at the output node that imbalance needed 12 mV at the amplifier input. We turned the mirror into a 1/6.5 replica of a load sink (w=1u l=8u over 325k, against w=6.5u l=8u over 50k), so vcmfb equals the diode voltage whenever each sink carries 6.5 times the 0.25 uA half tail. The error is now within 3 mV at tt, ss_cold and ff_hot for bias_scale 0.8 to 1.2.
