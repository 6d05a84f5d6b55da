# Comp bench: mismatch samples that stopped at a clock edge

The first full record of the comparator's offset (100 mismatch samples at each
of tt, ss_cold and ff_hot) lost one run: ff_hot sample 67 stopped with
"Timestep too small" on clk at 85.025 us, 5 ns after the end of a rising edge.
That is the eighth decision, where the input sits within 0.04 mV of the flip
and the latch regenerates slowly. The bench then used benches/clock.inc, whose
breakpoints end with the edge, and whose 1k source resistance leaves clk a
node of its own with only the clock inverter's gates on it. It is the failure
of the note on offset runs that stopped at a clock edge, met on a bench of the
comparator alone.

We first gave the bench its own clock with five more 4 ns breakpoints after
each edge. Sample 67 then completed, but in the rerun of the record tt sample
42 stopped in the same way 8 ns into the edge at 35 us. Driving clk straight
from the PWL source, with no resistance, let sample 42 complete, and so did a
20 fF capacitor on clk with the 1k kept. The record was run a third time with
the direct drive and lost tt sample 91, which stopped 14 ns into the edge at
65 us with the trouble now on clk_b, the first clock inverter's output. More
breakpoints and a stiffer clock only move the failure along the clock buffer.

The bench now builds each edge from ten 2 ns segments, as the note on offset
runs first did, keeps the five breakpoints after it and the direct drive.
Sample 91 then completes (+1.06 mV, also with the 1k and 20 fF), and the
nominal figures at the three corners stay within 0.02 mV of kick and 0.001 us
of settling. A run takes about 11 s of CPU. The record in the cells document
comes from the third run (4 ns segments, direct drive), with sample 91
missing at tt; it has not been rerun with the 2 ns edges.

Figures: ff_hot sample 67, tt sample 42 and tt sample 91 of `make
comp-offset`, rerun from their own run folders with the clock changed, and
the comp bench at the three corners, nominal die.
