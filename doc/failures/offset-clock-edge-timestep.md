# Offset runs that stop at a clock edge

With the drawn core's extraction in the channel, the offset bench's long
transient (search, then nine flip decisions, 221 us) stopped with "Timestep too
small" in some mismatch samples. Every stop falls a few ns into a clock edge,
about 30% of the way through it, which is where the comparator's first clock
inverter starts to conduct. Most runs name no node, and a few name d1. The
failures move from sample to sample with any small change of the netlist or of
the solver settings, so they are numerical and not a state of the circuit: the
same samples complete under other settings with the same codes and flips.

Attempts, each over the 30 runs of the bench (tt, ss_cold and ff_hot, samples 1
to 10, extracted core) unless a sample is named:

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

The comparator's wire loads are kept, because the schematic should carry
estimated wire loads anyway, and the edges stay at 20 ns. No setting made every
run complete, and a tighter tolerance costs 1.7 times the CPU without fewer
stops, so the bench keeps reltol 1e-3. At ss_cold, samples 3 and 9 gave the same
codes and the same flip to 1 pA at 1e-3 and at 1e-4, so the runs that complete
are not made less accurate by it. Single-sample copies of one stopping run
(ss_cold sample 7, which stops 6 ns into the falling edge at 20 us, before the
search starts) completed when any one of these was changed: the comparator's
neutralisation capacitors removed, its wire loads removed, or the schematic
core in place of the extracted one. A larger Newton iteration limit (itl4 of 40
or 100) did not help. So the stop is sensitive to the smallest change of the
netlist, and its cause inside the solver is not found. The offset rows whose
runs stop stay in signoff/pending.

Runs: `signoff sim -j 7 --out build/lead/NAME` on copies of the deck and the
configuration that differ only in the line named, and single-sample copies of
the run folders for the three-sample rows.
