# Channel operating point at ss_cold

With every block on transistors, ngspice could not find the operating point at ss_cold: plain Newton, both gmin steppings, source stepping and the transient fallback ran off to nan for the nominal run and for most mismatch samples. A power-up transient of the same netlist settles normally (the startup bench gives 13 us), so the circuit has one working state and only the DC solution was in trouble. Holding vcmfb at its settled value made Newton converge, which points at the closed common-mode loop. Replacing every rppd by a plain resistor did not help, and ngspice's optran (with and without a supply ramp), KLU and nodesets on a few main nets each helped only some samples. The root cause inside the loop is not known.

We tried rshunt = 1 GOhm first. It converged every case, but it also loads every device's internal nodes, and the DAC units' gates then drew a third of the vbdac reference current, so calrange read 1.67 uA at ff_hot where the DAC gives 1.10 uA. It was dropped.

The fix has three parts. The build runs a power-up transient at tt and writes its final node voltages as .nodeset lines (make nodeset), which every bench includes, with copynodesets so that the devices' internal nodes start there too. The comparator's latch is left out of that nodeset, because a guess half-way between its two states stalled Newton. The transient benches (startup, supply, channel, offset) power the channel up from zero with uic and need no DC solution at all. This is not yet enough. In the CI run of commit d57fb13 the ac, noise and cmloop benches still found no operating point at ss_cold, so transimpedance, bandwidth, noise and cm_phase_margin have no ss_cold figure and stand in signoff/pending. The cmloop bench splits vcmfb, so the nodeset does not cover it. Gear integration and 20 ns clock edges are used for every transient, because offset samples stopped with a time step too small on d1 under the default trapezoidal rule and 5 ns edges. Even so, 4 of the 30 offset runs in that CI run (ss_cold samples 6, 7 and 10, ff_hot sample 3) stopped in the same way. The offset bench was then shortened to 221 us and, with the drift bench, runs at a relative tolerance of 1e-3, which halves its time points. In a single-bench run of the offset bench at tt (schematic) with 1e-4 and the new timing, sample 6 stopped at a falling clock edge. Scratch copies of samples 1, 6 and 8 at 1e-3 all completed, and samples 1 and 8 gave the same codes and flip currents as at 1e-4. In the CI run of commit 880d0dd, ss_cold samples 4 and 9 of the offset bench stopped at 135 us, the first rising clock edge after the search, and drift sample 5 stopped 5.8 us into a power-up, each with trouble on d1. So the failures move between samples with the tolerance and the timing, and every one names d1 or a clock edge. The booster loop on d1 is not yet compensated (the design review of the first cut found 39 degrees at ss_cold with a Tian probe), and the comparator's kick reaches the outputs at every rising edge, so both are suspects. offset_trimmed and share_mismatch stay pending. A next attempt should find the ill-conditioned part of the common-mode loop rather than steer Newton around it.

The bench's ideal 2.5 uA reference could also push the ibias pin far above vdd while the cascoded reference diode was still off. The reference is now a PMOS mirror on its own supply whose seed scales with that supply, as a real bias block would behave.

The make-time nodeset was later removed, because a nodeset taken at one corner kept Newton away from the answer at another. Every bench that needs a DC solution (ac, noise, cmloop, boostloop, opmargin, and the core bench of the drawn core) now takes it from ngspice's operating point by transient, a 60 us power-up run inside the same ngspice process, on the same corner and mismatch sample (see the note on the optran step). The transient benches keep uic. With that, ac, noise and cmloop converge at ss_cold (single-bench runs, schematic: 216.95 kOhm, 556.5 kHz, 1.119 nA rms, 68.9 deg). The comparator's kick, one of the two suspects for the runs that stopped on d1, was cut from about 110 mV to about 10 mV, and each booster loop got 0.15 pF of compensation.
