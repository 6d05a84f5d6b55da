# cromag_core: buffer current gain limited by the sensor's drain resistance

With plain common-gate buffers, the outputs on 200k rppd and an ideal sink, the channel gave 157k at tt, 175k at ss_cold and 141k at ff_hot, a current gain near 0.78 where 0.93 was expected. The sensor half has only 200 to 300k of drain resistance at 10 uA, even 0.15 V past pinch-off, and the buffer's input resistance at the 0.625 uA share cannot drop below about 60k, so a fifth of the signal stayed in the sensor. A longer sensor half at the same W/L did not help (its gds fell only from 3.8 to 3.1 uS).

The fix is a regulated cascode. A booster NMOS (w=3u l=4u) with its gate on d1 and its source on the tail drives the buffer gate from a 0.3125 uA PMOS load gated by vbcg. It divides the buffer's input resistance by its own gain, and its gate-source voltage holds the sensor's drain-source voltage, so the sensor's Vds tracks its own threshold. The boosters' current returns into the tail, which gets a 33rd unit so that each sensor half still carries 10 uA. The current gain is now 0.98 to 0.995 at tt, ss_cold and ff_hot for bias_scale 0.8 to 1.2, with the same stand-in load.
