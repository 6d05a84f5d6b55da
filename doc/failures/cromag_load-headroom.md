# cromag_load: sink headroom at the low end of vcn

With vcn at 0.45 V and a DAC adding 1 uA, the first cascode (w=16u l=1u) left the sink 21 mV inside triode at a 0.75 V output. Widening the cascode to w=24u lowered its gate-source drop and brought the sink back to the edge of saturation there, but at a 0.70 V output it still runs about 20 mV inside triode. The cascode stays saturated, so the output impedance holds and only vcmfb moves a little further. At ss_cold with vcn at 0.45 V a sink tops out near 2.9 uA at vcmfb 0.65 V instead of 3.5 uA. We left that as it is because a sink never needs more than about 2.3 uA at ss_cold, and a vcn of 0.50 V or more there restores the full range.
