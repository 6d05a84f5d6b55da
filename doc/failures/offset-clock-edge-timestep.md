# Offset runs that stopped at a clock edge

With the drawn core's extraction in the channel, the offset bench's long
transient (search, then nine flip decisions, 221 us) stopped with "Timestep too
small" in some mismatch samples, and so did three of the five drift runs. Every
stop fell 6 ns into a clock edge, mostly a quiet falling edge, and most named
no node.

## Cause

After the breakpoint at the start of an edge, ngspice takes 2 ns and then 4 ns,
and its next try is an 8 ns step. In that step the comparator's first clock
inverter switches, and with it the precharge and kick nets. The 8 ns step fails
to converge, and every shorter retry from there fails as well, down to the
smallest step. We did not find the reason for the failed retries inside
ngspice. These runs showed that the step across the edge is what matters:

| run on ss_cold sample 6 (stops at 150.006 us) | result |
|---|---|
| the bench as it was | stops at 150.006 us |
| logic bridge threshold at 0.3 and at 0.8 of vdd | stops at 150.006 us |
| logic bridge delays 1 ps and 100 ns | stops at 150.006 us |
| XSPICE input limiting off (convstep and convabsstep 100) | stops at 150.006 us |
| Newton limit itl4 of 100 | stops at 150.006 us |
| clock edge as ten 2 ns segments | completes |

The first five leave the analog run unchanged up to the edge, and the stop
does not move, so neither the co-simulated logic nor its bridges take part. A
10 s copy of the state at 149.95 us with the logic replaced by fixed codes
stopped in the same way 8 ns into the edge.

## Fix

benches/clock.inc builds each 20 ns edge from five 4 ns segments of a
repeating PWL source. Each corner is a breakpoint, so no step spans more than
4 ns of an edge. The segments are collinear, so the waveform is that of the
pulse source it replaces. The search, offset, drift, supply and start-up
benches share it.

Ten 2 ns segments came first. With them all 30 offset runs (tt, ss_cold and
ff_hot, samples 1 to 10) and all five drift runs completed
(`signoff sim -j 8 signoff/cromag.toml offset --corner tt,ss_cold,ff_hot` and
`signoff sim -j 8 signoff/cromag.toml drift --corner tt` on the extracted
core), but the CI run of commit 759c7bd took 11,070 s of CPU, over the 3 hour
budget, and the offset bench was 5,116 s of it. Single copies of the ss_cold
sample 1 run of that CI run gave:

| clock edge | CPU | result |
|---|---|---|
| one segment (the pulse source) | 15 s | stops at 10.006 us |
| ten 2 ns segments | 140 s | completes |
| five 4 ns segments | 102 s | completes, flip within 0.2 pA of the above |
| four 5 ns segments | 96 s | completes, flip within 0.4 pA |
| ten 2 ns segments on falling edges only | 102 s | completes |

The bench keeps five 4 ns segments, which holds each step to half of the
8 ns step that failed. With them all 30 offset runs and all five drift runs
complete again (the same two `signoff sim` commands), with the same worst
trimmed offset (8.7 nA at ff_hot sample 3) and a drift figure 4 pA away.

## Earlier attempts

Each over the 30 runs of the bench (tt, ss_cold and ff_hot, samples 1 to 10,
extracted core) unless a sample is named:

| attempt | runs that stopped | CPU a run |
|---|---|---|
| reltol 1e-3, gear (the bench as it was) | 3 of 10 at ss_cold | about 110 s |
| reltol 1e-3, gear, 2 to 5 fF wire loads on the comparator's inner nodes | 5 of 30 | about 110 s |
| the same with 50 ns clock edges in place of 20 ns | 7 of 30 | about 110 s |
| reltol 1e-3, trapezoidal rule | 11 of 30 | about 80 s |
| reltol 5e-4, gear, ss_cold samples 3, 5 and 9 only | 1 of 3 | about 95 s |
| reltol 1e-4, gear, ss_cold samples 3, 5 and 9 only | 0 of 3 | about 145 s |
| reltol 1e-4, gear, all 30 runs | 4 of 30, all at ss_cold | about 190 s |
| ngspice's maxord=1 | ngspice crashed (heap corruption) on the first sample | |

Slower edges did not help, because the step still grew to several ns inside
the edge. The bench keeps reltol 1e-3. At ss_cold, samples 3 and 9 gave the
same codes and the same flip to 1 pA at 1e-3 and at 1e-4.

## Drift sample 4 after the larger Ccomp

When the common-mode loop's Ccomp grew from 36u x 36u to 42u x 42u, drift
sample 4 at tt stopped with a time step too small at 95.0204 us, 0.4 ns after
the end of a rising clock edge, in the CI run of commit 10beab9, and the
stretch drift row had no figure. The same deck with the old Ccomp completes.
Single copies of that run's deck (core extracted, several at a time beside other work) gave:

| change to the drift deck | CPU | result |
|---|---|---|
| none (reltol 1e-3) | 81 s | stops at 95.0204 us |
| three flat 4 ns segments after each rising edge | 87 s | completes |
| ten 2 ns segments on each rising edge | 78 s | completes |
| reltol 5e-4 | 100 s | completes |
| reltol 1e-4 | 168 s | completes |

The clock changes would touch every clocked bench through benches/clock.inc,
so the drift bench alone now runs at reltol 5e-4. All five drift samples then
complete, with a worst drift of 16.994 nA at tt sample 1 (`signoff sim -j 5
signoff/cromag.toml drift --corner tt`, 617 s of CPU for the five runs).
