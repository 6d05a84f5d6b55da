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

## The budget by bench

CI is held to 7,000 s of CPU on the 8-core 2.0 GHz Xeon, and the new rows add
runs: the channel bench at bias_scale 0.8 with a 0.72 uA offset at each
corner, the cm bench with a DAC on, the range bench, the booster loop at the
null of a 0.9 uA offset and a DAC DNL bench. The budget below is what each
bench may take in the whole CI run. The CI figure is the run of commit
10ce14c, summed from its run folders' file times with one core a run and
eight runs at a time. The new figure is the CPU time (user and system) of
`signoff sim -j 2` for that bench at tt, ss_cold and ff_hot on the same
machine, with two runs at a time and the other cores busy with other work.
A replay of that CI run's offset deck for tt sample 1 took 167 s here
against 176 s in CI, so the two columns compare, although the short static
runs read 30 to 40% lower here (ac at tt: 20 s against 33 s).

| bench | runs in CI | CI of 10ce14c (s) | budget (s) | new (s) | from the runs |
|---|---|---|---|---|---|
| offset | 30 | 4,761 | 2,000 | 99 a run, about 2,980 for 30 | off2_tt, off2_ss, off2_ff, 3 samples each |
| drift | 5 | 1,044 | 500 | 157 a run, about 790 for 5 | drift2, samples 1 and 2 |
| channel, both cases | 3, now 6 | 984 | 800 | 724 for 6 | chan3 |
| startup and supply | 3 and 1 | 334 and 131 | 350 | 70 and 37 | start3, supply_tt |
| boostloop, both rows | 3, now 6 | 158 | within 400 for the static benches | 303 for 6 | boost3 |
| noise | 3 | 47 | within 400 for the static benches | 39 | noise3 |
| range | new, 6 | | 150 | RANGE for 6 | range3 |
| ac | 13 | 361 | 250 | not changed | |
| cm | 9, and 9 for its fault | 640 | 450 with its fault | not changed here | |

The run folders are under build/runs/ of the worktree in which the figures
were taken; they are not kept.

## Cuts in this round

- The offset, drift and channel benches set `xtrtol` to 3 before their
  transient. XSPICE cuts trtol to 1 for the search logic's A devices ("Reducing
  trtol to 1 for xspice 'A' devices" in run.log), which doubles the time
  points. With 3 all nine offset runs checked (samples 1 to 3 at tt, ss_cold
  and ff_hot) gave the codes of the CI run and flips within 0.01 nA of it.
- The clock is held low for its first period (`clock_delay` of clock.inc).
  The logic takes a start only at a falling edge after one with start low, so
  it needs the edges at 15 us and 20 us; those at 5 us and 10 us went.
- The offset bench's flip search starts at 16 nA and stops after five
  decisions at 1 nA. Its reach of 32 nA covers the 30 nA limit, so a flip that
  it cannot find fails the row either way. The run ends at 161 us.
- The offset bench's largest step is 500 ns in place of 250 ns.
- The channel bench stops its clock after the falling edge at 120 us, once the
  search is done, and steps the input 9.5 us before each reading in place of
  18.5 us. The run ends at 150 us in place of 190 us.
- The start-up bench had no largest step, so ngspice held every step to the
  20 ns print step. It now takes steps up to 100 ns and ends at 60 us, 10 us
  past the limit.
- The supply bench takes steps up to 250 ns, starts its clock at 25 us and
  averages over two periods from 40 us to 60 us.

| figure | CI of 10ce14c | new |
|---|---|---|
| offset, tt samples 1 to 3: codes, trimmed flip (nA) | 11/0, 2.992; 0/1, -0.992; 0/0, -4.992 | 11/0, 3.000; 0/1, -0.996; 0/0, -4.996 |
| offset, ss_cold samples 1 to 3 | 13/0, 4.992; 0/1, -2.992; 0/2, -4.992 | 13/0, 5.001; 0/1, -2.996; 0/2, -4.996 |
| offset, ff_hot samples 1 to 3 | 9/0, 4.992; 0/0, -6.992; 0/0, 8.992 | 9/0, 5.000; 0/0, -6.998; 0/0, 9.000 |
| channel step, tt, ss_cold, ff_hot (kOhm) | 197.403, 216.178, 178.933 | 197.405, 216.176, 178.935 |
| buffer margin during the search, ff_hot (mV) | 0.171 | 0.150 |
| settling after the ramp, tt, ss_cold, ff_hot (us) | 11.420, 12.240, 10.980 | 11.473, 12.282, 10.984 |
| supply current at tt (uA) | 48.258 | 48.258 |
| drift, tt samples 1 and 2: codes, flip at 0 C and 70 C (nA) | 11/0, 11.000, -8.994; 0/1, -3.000, 2.993 | the same |
| booster loop at zero codes, tt, ss_cold, ff_hot (deg) | 62.1, 62.5, 62.7 | 62.14, 62.46, 62.70 |

The channel codes are those of the CI run at all three corners (48, 49 and
46 on Icaln). The buffer margin during the search at ff_hot moved by 0.02 mV
and stays above its 0 mV limit.

## Tried and not kept in this round

- `xtrtol` of 7, the default. At tt sample 2 the search ended at codes 0 and 0
  in place of 0 and 1, so the trimmed flip read -8.998 nA against -0.992. That
  sample's comparator decides its last bit within 1 nA of its flip, and with
  trtol 1 or 3 the codes were those of the CI run.
- A largest step of 1 us in the offset bench. The flip search's first steps
  read 203 to 204 kOhm against 198.6 kOhm with 250 ns and 200 kOhm with
  500 ns, because the settled output after a step came out about 2% high.
- `alter` in place of `alterparam` and `reset` in the ac bench. An AC analysis
  always finds its own operating point, and with `optran 1 1 1` that is
  dynamic gmin stepping, 1,351 Newton iterations and about 9 s at tt, against
  0.14 s for the AC sweep itself. With `alter` and no reset, gmin stepping ran
  twice all the same, and the run took 23.6 s against 20.2 s. The ac,
  boostloop and cmloop benches therefore spend their time in their operating
  points, one for each analysis, and only fewer analyses would shorten them.
- Source stepping in place of gmin stepping (`optran 1 0 1`) failed at tt and
  fell back to the transient.
