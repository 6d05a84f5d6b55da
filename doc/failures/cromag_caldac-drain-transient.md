# cromag_caldac: drain transients at a code change

With the DACs on the drains, a code change now disturbs the input nodes. In calrange at tt, switching Icalp from code 0 to full code took d1 down to 0.39 V and up to 0.89 V within the next 3 us, and switching Icaln on and Icalp off at once took d2 to 1.01 V. In the channel bench at tt the MSB trial of Icaln at 40 us pulled the buffer on d2 73 mV into triode for under 0.5 us, so the buffer_margin_search row (at least 0 mV) read -73.2 mV. It had 88.4 mV when the DACs sourced into the outputs. The outputs had settled again well before the decision 5 us later (both margins at 94 mV or more), and the search ended at code_n 49 with the output 0.18 of a step from its null.

The charge comes from the units themselves. An off bit's sources sit at vdd and an on bit's at vss, so a change of a bit swings the sources of up to 64 units of 64 um2 by 1.2 V, and the channel charge that forms or goes away under those gates is drawn from or pushed into the drain. Source switches four times as long (l=2u) changed the peaks by under 20 mV (scratch copy of the calrange run). Lifting the off sources less far than vdd, or a cascode between each DAC and its drain (which would also take the unit drains' 0.12 pF off d1), should cut it and was not tried.
