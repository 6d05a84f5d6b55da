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
42 stopped in the same way 8 ns into the edge at 35 us, so more breakpoints
only move the failure. The comp bench now drives clk directly from the PWL
source, with no resistance, so clk is no longer a node that the solver has to
converge, and keeps the extra breakpoints. Both samples then complete (offsets
-0.90 mV and +1.62 mV), each run takes about 11 s of CPU, and the nominal
figures at the three corners stay within 0.02 mV of kick and 0.001 us of
settling of the runs through the 1k.

A 20 fF capacitor on clk, with the 1k kept, also let tt sample 42 complete,
with the same figures.

Figures: ff_hot sample 67 and tt sample 42 of `make comp-offset`, rerun from
their own run folders with the clock changed, and the comp bench at the three
corners, nominal die.
