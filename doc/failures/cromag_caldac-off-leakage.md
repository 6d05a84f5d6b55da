# cromag_caldac: off bits leaking into the drain

The first NMOS cut of the DAC had its source switches (w=1u a unit, l=0.5u) pull each bit's sources to vss and simply let go of them for an off bit. The dac bench at tt read 82 nA at code 0 and a DNL of -3.76 LSB from code 63 to 64. An off switch with its gate at 0 V still leaks, and sg13_lv NMOS devices have so low a threshold that a 64 um switch at Vgs = 0 passes tens of nA. The units above it then conduct whatever the switch lets through, so every off bit sank current from d1 and the sum depended on the code.

Each bit now has a PMOS pull-up beside its switch, so the pair is an inverter driven by the buffered code. An off bit's sources go to vdd, its units see a negative gate-source voltage towards both ends and are cut off, and the switch's leakage goes from vdd to vss without touching the drain. The switches were also cut to 0.25 um of width a unit, which still keeps the drop to tens of uV at the MSB. With these changes the same bench read 2.6 pA at code 0 and -0.005 LSB of DNL at tt, and 0.08 nA at code 0 at ff_hot.
