# cromag_comp: offset against kickback

The input pair's threshold mismatch sets the comparator offset. It maps to the input with a gain near 1.2, and the latch NMOS pair adds about 0.12 times its own mismatch. With 16u/2u input devices the 10-seed offsets at tt are 0.8 mV sigma and at most 1.55 mV, so the worst seed is only just under one 1.6 mV DAC step rather than well under it. The gate charge that the pair draws when it turns on grows with its area and already kicks each 1 pF input by up to +213 and -118 mV, so we first kept 32 um2 instead of the roughly 170 um2 that 0.5 mV sigma would need. That kick later proved too large for the outputs, and the pair is now 2u/1u (see the note on the kick). The kick is gone 5 us after each edge, but while clk is high the pair's gate leakage (1.5 nA an input at tt, 8.6 nA at ff_hot) holds both inputs up to 1.7 mV low in common mode. The search trims out the comparator's own offset together with the channel's, so the cost is a few nA of trim range.
