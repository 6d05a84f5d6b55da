# cromag_bias: the DAC reference

A unit of w=1u l=16u at 8 nA needs only 0.16 V of gate-source voltage at tt (0.08 V at ff_hot, 0.23 V at ss_cold), and its current rises about 3.5% for every 0.1 V on its drain. A plain diode therefore runs its units 20 to 50% above the reference current once they sit at d1. We hold the reference's drain up with an NMOS follower. The reference units (dacref) are fed 0.25 uA from a PMOS mirror of one core unit, and the follower, with its gate on dacref and its source on vbdac_ref, closes the loop, so dacref sits one follower Vgs above vbdac. A MIM on dacref is the loop's dominant pole.

The follower's Vgs falls at fast and hot corners just as vbdac does, so dacref does not track d1 exactly. With the first follower (w=1u l=8u at 0.625 uA) the dac bench put dacref at 0.58, 0.70 and 0.45 V against a drain of 0.50, 0.45 and 0.57 V at tt, ss_cold and ff_hot, and the unit step at 8.09, 7.68 and 8.79 nA. The present follower runs at the same density (w=4u l=8u at 2.5 uA), and the mean step over 10 samples is 8.16, 7.77 and 8.86 nA, while calrange reads the mean step 2.1% high, 3.1% low and 11.4% high. A cascode held at dref would track better, but the node above it then has to sit a level shift above vbdac, and the shift that fits under vdd at ss_cold, 1.08 V, does not clear the cascode at ff_hot.

The units later became 2u x 32u, against the kick of their channel charge on the drains (note on drain transients). A 32u unit follows its drain more than a 64u one, and the follower leaves dacref about 0.18 V above d1 at ss_cold and 0.23 V below it at ff_hot, so the step spreads further over the corners. We tried a smaller follower (1u x 8u) with 2u x 16u units, and it moved the step down by about 8% at both ends, so it narrowed nothing. The reference now has 32 units on the same 0.25 uA in place of 31, which centres the step. The dac bench then reads a mean step of 8.01, 7.45 and 8.96 nA over 10 samples, and calrange reads the mean step 0.1% high, 7.1% low and 12.4% high (1.017, 0.944 and 1.142 uA of range at tt, ss_cold and ff_hot).

Traps on the way:
- A single reference device of w=8u stood for eight units and gave 3.8 nA a unit in place of 8. Narrow sg13_lv devices carry a different current density, so the reference is built from separate units of the DAC's own size (31 at first, 32 now).
- With 100k between the reference and the DACs' gates, the sum of the bits' steps at ff_hot came out 0.33 LSB above full code. Off units have their sources at vdd, and the gate current that this drives through their thin oxide flows through the filter resistor, so vbdac moved with the code. The filter is now 20k, which also settles vbdac well before the first trial of the search.
- The follower's sink (core mirror units without cascode) sits at vbdac_ref, under 0.25 V, and is in triode at ff_hot. That only lowers the follower's Vgs by a few mV, because the Vgs depends on its current logarithmically.
- With 0.625 uA in the follower and 2 pF on dacref, the loop rang for tens of us after each code change, and calrange at tt read 0.89 uA for Icalp against 1.01 uA for Icaln, because the Icalp window follows a switch-on and the Icaln window a switch-over. The 20k filter does not hide the DACs' gates from the follower, so their 254 gates of 64 um2 set the follower's pole. 8 pF on dacref damped it but held vbdac back until 30 us. The follower now runs at 2.5 uA (four core units) with 4 pF on dacref. Calrange then reads 1.038 and 1.037 uA at tt, and vbdac is settled 10 us after the supply ramp.
- Switching the sources of all 127 units from vdd to vss still kicks vbdac down by about 24 mV, and 5 us later it sits 4 mV high (calrange at tt, both DACs switching at once). A step of the search moves one bit, so the kick is smaller, but the residue at the decision can still shift a trial current by a few percent. Lifting the off sources less far than vdd, or a reservoir capacitor on vbdac with a stiffer follower, would cut it, and neither was tried.
