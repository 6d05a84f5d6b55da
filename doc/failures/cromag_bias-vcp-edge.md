# cromag_bias: vcp from a degenerated edge replica

The first vcp generator forced a degenerated PMOS unit to 80% of its mirrored current and took its drain as the edge of saturation. The operating point came back with every Ibp, Ibn and diode unit 6 mV from its source, so the feed was starved and the PMOS mirror ran in triode at all three corners. The 0.2 V of rppd sets most of a degenerated unit's current, so losing 20% only happens with almost no drain-source voltage left and the replica edge sat next to vdd. vcp is now taken from a degenerated unit in diode connection, less a 0.13 V drop across a 213k rppd carrying one unit current, which tracks the unit's own gate-source voltage.
