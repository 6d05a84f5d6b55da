# Comp bench: a mismatch sample that stopped after a clock edge

The first full record of the comparator's offset (100 mismatch samples at each
of tt, ss_cold and ff_hot) lost one run: ff_hot sample 67 stopped with
"Timestep too small" on clk at 85.025 us, 5 ns after the end of a rising edge.
That is the eighth decision, where the input sits within 0.04 mV of the flip
and the latch regenerates slowly. The bench then used benches/clock.inc, whose
breakpoints end with the edge, so the step grew again while the latch was
still switching. It is the same failure as in the note on offset runs that
stopped at a clock edge, one edge later.

The comp bench now has its own clock with the same edges and five more 4 ns
breakpoints after each one, 40 ns in all. Sample 67 then completes, with an
offset of -0.90 mV, and a run takes 11 s of CPU. The nominal kick figures
moved slightly (0.33 against 0.31 mV at tt, 0.42 against 0.35 mV at ss_cold),
because the finer steps catch more of each peak. The record was rerun with
the new clock.

Figures: ff_hot sample 67 of `make comp-offset`, rerun from its own run folder
with the clock changed, and the comp bench at the three corners, nominal die.
