# CI time on a slower machine

The CI run of commit 861d095, the first with the model and flow benches and
all four faults, passed (SIGNOFF PASS for both configurations, 172 tests) but
took 12,375 s of CPU (12,287 s user, 88 s system) and 48 minutes of wall time
on an 8-core machine with a 2.0 GHz Xeon. The CI run of commit c6780d2 had
taken 7,822 s and 17.5 minutes on an earlier machine. Single runs here were
1.5 to 1.9 times slower than that run's figures before any change (start-up at
tt 134 s against 92 s, the offset bench's nominal run at tt 193 s against 86
to 110 s a sample), and CPU time per run rose further with eight runs at a
time. The offset bench's 30 runs were about half of the whole.

## Cuts before the first run

- The static benches' power-up (optran) ran 40 us in place of 60 us, about
  three times the slowest start-up. Figures were unchanged (optran note).
- The ac bench swept 10 points a decade in place of 20.
- The offset and drift benches' flip search took six decisions from 32 nA
  down to 1 nA in place of nine from 64 nA down to 0.25 nA.
- The search started one clock period earlier in the offset, drift and
  channel benches. The shift is one whole period, so every event keeps its
  phase against the clock, and the channel bench at tt and ff_hot gave the
  same codes, steps and buffer margin as before.

## Tried and not kept

- Changing only the AC magnitudes with `alter`, without a reset, did not
  spare the ac bench its second power-up. ngspice ran the transient operating
  point again before the second AC analysis ("Transient op started" twice in
  one run, `signoff sim` at tt on commit 9055fe5).
- A plain 0 V clock source in the static benches in place of the segmented
  edges: start-up at tt took 143 s of CPU against 134 s, with 5,034 against
  5,525 time points, so the edges cost nothing measurable there.
- The KLU solver in the offset bench: 176 s against 193 s at tt, 9%, with the
  same figures. It was not kept, because the offset runs have a history of
  stopping at clock edges and the gain was small.

## Cuts after the first run

- The static benches (ac, noise, cmloop, boostloop, opmargin and the core
  bench) now try Newton with gmin and source stepping before the power-up
  (`optran 1 1 1`). It converged in every run tried and gave the same figures
  in about a quarter of the CPU (optran note).
- The cm bench lets the outputs go at 20 us and ends at 70 us, in place of
  30 us and 90 us (note on the cm bench's start).
- The search starts one more clock period earlier: reset at 12 us, start at
  22 us, done near 110 us.

The CI run of commit 78a260a with these cuts passed with the same figures
(the buffer margin during the search at ff_hot read 0.171 mV against
0.174 mV) in 9,737 s of CPU (9,662 s user, 75 s system) and 25.5 minutes of
wall time. That is under 3 hours but still over the 7,000 s that CI is held
to. The offset bench's 30 runs took 127 to 176 s each, about half of the
whole, then drift (194 to 230 s a sample), channel (278 to 307 s) and cm.
The remaining cuts need a shorter offset bench. A later CI run of commit
10ce14c, with the same benches, gave the same figures in 10,106 s of CPU and
27 minutes.
