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
null of a 0.9 uA offset and a DAC DNL bench. The budget is what each bench
may take in the whole CI run.

The CI column is the run of commit 10ce14c, summed from its run folders'
file times with one core a run and eight runs at a time. The new column is
the CPU time (user and system) of `signoff sim -j 2 signoff/cromag.toml BENCH
--corner tt,ss_cold,ff_hot` on the same machine, two runs at a time, with the
other cores busy with other work. The two compare for the long runs: a replay
of the CI run's offset deck for tt sample 1 took 167 s here against 176 s in
CI. Short static runs read 30 to 40% lower here (ac at tt: 20 s against 33 s),
so the new figures of the static benches flatter them.

| bench | runs in CI | CI of 10ce14c (s) | budget (s) | new (s) | runs measured |
|---|---|---|---|---|---|
| offset | 30 | 4,761 | 2,000 | 894 for 9, 1,027 for 10, about 3,000 for 30 | samples 1 to 3 at each corner, then samples 1 to 10 at tt |
| drift | 5 | 1,044 | 500 | 279 for 2, about 700 for 5 | samples 1 and 2 |
| channel, both cases | 3, now 6 | 984 | 800 | 724 | all 6 |
| startup | 3 | 334 | 350 with supply | 70 | all 3 |
| supply | 1 | 131 | | 37 | 1 |
| range | new, 6 | | 150 | 238 | all 6 |
| boostloop, both rows | 3, now 6 | 158 | 400 for the static benches | 303 | all 6 |
| noise | 3 | 47 | | 39 | all 3 |
| cmloop | 3 | 88 | | 86, deck not changed | all 3 |
| opmargin | 9 | 137 | | 113, deck not changed | all 9 |
| ac | 13 | 361 | 250 | 79 for 3, deck not changed | nominal die at each corner |
| cm | 9, and 9 for its fault | 640 | 450 with its fault | not changed here | |

With the other benches as in the CI run (cm and its fault 1,280 s, calrange
84, model about 220, flow, tests and build about 480), the whole run comes to
about 7,700 s before the cm bench with a DAC on and the DAC DNL bench. The
offset bench is the gap: at about 100 s a run its 30 runs need another third
off.

## Cuts in this round

- The offset, drift and channel benches set `xtrtol` to 3 before their
  transient. XSPICE cuts trtol to 1 for the search logic's A devices ("Reducing
  trtol to 1 for xspice 'A' devices" in run.log), which doubles the time
  points.
- The clock is held low for its first period (`clock_delay` of clock.inc).
  The logic takes a start only at a falling edge after one with start low, so
  it needs the edges at 15 us and 20 us. Those at 5 us and 10 us went. With
  the clock held until 25 us the search never started.
- The offset bench's flip search starts at 16 nA and stops after five
  decisions at 1 nA. Its reach of 32 nA covers the 30 nA limit, so a flip that
  it cannot find fails the row either way. The run ends at 161 us. The drift
  bench keeps 32 nA and six decisions, because its limit is 40 nA.
- The offset and drift benches' largest step is 500 ns in place of 250 ns
  (drift: 279 s for samples 1 and 2 against 314 s with 250 ns, with the same
  figures).
- The channel bench stops its clock after the falling edge at 120 us
  (`clock_stop`), once the search is done, and reads each level 9.5 us after
  its step in place of 18.5 us. The run ends at 150 us in place of 190 us.
- The start-up bench had no largest step, so ngspice held every step to the
  20 ns print step. It now takes steps up to 100 ns and ends at 60 us, 10 us
  past the limit.
- The supply bench takes steps up to 250 ns, starts its clock at 25 us and
  averages over the two periods from 40 us to 60 us.

Each changed bench was run at tt, ss_cold and ff_hot (the offset bench on
samples 1 to 3 at each and on all 10 at tt, the drift bench on samples 1 and
2 at tt) against the CI run. All 10 offset samples at tt gave the codes of
the CI run, with trimmed flips within 0.01 nA, the worst output offset at
zero codes at 24.06 mV and the smallest share at 0.374 uA, as before.

| figure | CI of 10ce14c | new |
|---|---|---|
| offset, tt samples 1 to 3: codes p/n, trimmed flip (nA) | 11/0, 2.992; 0/1, -0.992; 0/0, -4.992 | 11/0, 3.000; 0/1, -0.996; 0/0, -4.996 |
| offset, ss_cold samples 1 to 3 | 13/0, 4.992; 0/1, -2.992; 0/2, -4.992 | 13/0, 5.001; 0/1, -2.996; 0/2, -4.996 |
| offset, ff_hot samples 1 to 3 | 9/0, 4.992; 0/0, -6.992; 0/0, 8.992 | 9/0, 5.000; 0/0, -6.998; 0/0, 9.000 |
| output offset at zero codes, tt sample 1 (mV) | 21.991 | 21.989 |
| drift, tt samples 1 and 2: codes, flip at 0 C and 70 C (nA) | 11/0, 11.000, -8.994; 0/1, -3.000, 2.993 | the same |
| channel codes n, tt, ss_cold, ff_hot | 48, 49, 46 | 48, 49, 46 |
| channel step, tt, ss_cold, ff_hot (kOhm) | 197.403, 216.178, 178.933 | 197.405, 216.176, 178.935 |
| buffer margin during the search, tt and ff_hot (mV) | 88.375, 0.171 | 88.365, 0.150 |
| settling after the ramp, tt, ss_cold, ff_hot (us) | 11.420, 12.240, 10.980 | 11.473, 12.282, 10.984 |
| supply current at tt (uA) | 48.258 | 48.258 |

The buffer margin during the search at ff_hot moved by 0.02 mV and stays
above its 0 mV limit. static.inc now makes the bits from one code voltage
each, so the ac, cmloop, opmargin, noise, boostloop and start-up benches were
run again at the three corners: transimpedance, bandwidth, both loops' phase
margins and every opmargin figure read as in the CI run.

## Tried and not kept in this round

- `xtrtol` of 7, the default. At tt sample 2 the search ended at codes 0 and 0
  in place of 0 and 1, so the trimmed flip read -8.998 nA against -0.992. That
  sample's comparator decides its last bit within 1 nA of its flip. With
  trtol 1 or 3 the codes were those of the CI run.
- A largest step of 1 us in the offset bench. The flip search's first steps
  read 202 to 204 kOhm against 198.6 kOhm with 250 ns and 200.2 kOhm with
  500 ns, because the output after a step settled about 2% high.
- `alter` in place of `alterparam` and `reset` in the ac bench. An AC analysis
  always finds its own operating point, and with `optran 1 1 1` that is
  dynamic gmin stepping, 1,351 Newton iterations and about 9 s at tt, against
  0.14 s for the AC sweep. With `alter` and no reset, gmin stepping ran twice
  all the same, and the run took 23.6 s against 20.2 s. The ac, boostloop and
  cmloop benches spend their time in these operating points, one for each
  analysis, so only fewer analyses would shorten them.
- Source stepping in place of gmin stepping (`optran 1 0 1`) failed at tt and
  fell back to the transient.
- A DC sweep of a DAC's code in the range bench, with the bits moving in a
  straight line between whole codes. It put the DAC cells' bit inverters at
  mid-rail, Newton failed at 13 to 25 points of each run at ss_cold and
  ff_hot, and the six runs took 980 s. Its null at ss_cold, code 107, also
  disagreed with the sweeps of the input current, which leave 2.2 nA at code
  111 (0.9 uA over the 8.1 nA step). The bench now finds the null from two
  sweeps of the input current.

## After the DACs moved to the drains

- The cm bench runs at a relative tolerance of 1e-3 with steps up to 500 ns
  in place of 1e-4 and 100 ns. At tt its four runs took 38 to 40 s each
  against 67 to 72 s (`signoff sim -j 2` and `-j 4`, the same commit), and
  vcm_error read within 0.01 mV of the old settings at tt, ss_cold and ff_hot
  and every bias point, the trimmed case included. It runs 21 times in CI
  (its rows and the CMFB fault).
- `xtrtol` of 7 was tried again with the preamplifier in place. On the DACs of
  1u x 64u, nine offset samples (three at each corner) gave the same codes as
  with 3 and flips within 2 nA (ff_hot sample 3 read -5.0 nA against
  -7.0 nA), in 18% less CPU (444 s against 542 s for the six at ss_cold and
  ff_hot). On the DACs of 2u x 16u, ss_cold sample 3 then stopped with a time
  step too small on d1 at 4.43 us, during the supply ramp, and the same
  sample ran to its end with 3. The benches keep 3.
- KLU in the offset bench, again: three samples at tt gave the same figures
  in about 3% less time, inside the run-to-run spread, so it was not kept.
- Clock edges of one 2 ns segment in place of five 4 ns segments: 8% fewer
  time points in the offset bench (2,415 against 2,637 at tt sample 1) with
  the same codes and flips. The edges have a history of stopping runs, and
  8% did not pay for the risk, so it was not kept.

An offset run now costs about 95 s of CPU on this machine with four runs at a
time, and most of its time points fall within 100 ns of a clock edge, where
the latch, its clock buffers and the search logic switch.

The CI run of commit 329c927, with these benches and no other work on the
machine, passed in 6,823 s of CPU (6,756 s user, 67 s system) and 17.5 minutes
of wall time, under the 7,000 s (README, with each bench's share). The run of
commit 54cbeb0 before it, with the cm bench at 1e-3 and two other simulations
beside it on the machine, spent 6,656 s of CPU on signoff/cromag.toml alone
before it stopped on the CMFB fault, so a busy machine takes the run over the
budget.
The last CI run, of commit e63d34d, gave the same figures in 6,306 s of CPU
(6,244 s user, 61 s system) and 16 minutes of wall time.

The CI run of commit 7ee2aca, with the cm_phase_margin_cold row's three
cmloop runs and the drift bench at reltol 5e-4, took 4,317 s of CPU (4,271 s
user, 46 s system) and 10.5 minutes of wall time on an 8-core AMD EPYC
machine with no other simulation beside it. Over the three runs below, that
machine ran unchanged benches 1.3 to 1.8 times faster than the Xeon, and no
run was timed on the Xeon itself (README).
The run of commit 6958e7e, with the same benches, took 3,864 s of CPU (3,817 s
user, 47 s system) and 9.7 minutes on the same machine, and that of
ebde3d3 3,591 s (3,548 s user, 42 s system) and 9.1 minutes, so three runs of
the same benches on one machine spread by a fifth.
