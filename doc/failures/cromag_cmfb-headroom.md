# cromag_cmfb: tail headroom at ss_cold

With w=1u l=4u followers the sense level sat near 0.33 V at ss_cold, and the 0.5 uA tail of the error amplifier was left only 35 mV past saturation at 1.08 V. We lengthened the three followers to l=10u, which drops the sense level by about 40 mV and gives the tail 77 mV of margin at ss_cold. The follower sinks still keep more than 150 mV of margin at every corner.
