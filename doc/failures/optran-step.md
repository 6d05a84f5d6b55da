# Operating point by transient: a step too coarse for some samples

The ac, noise and cmloop benches take their operating point from ngspice's optran, a 60 us transient from zero with the supplies at full value, since Newton started from nothing does not converge at ss_cold. With `optran 0 0 0 100n 60u 0`, the ac bench converged at ss_cold and ff_hot (schematic, single runs), but its run at tt over the cmrr row's mismatch samples stopped with "Transient op failed, timestep too small" on samples 1, 4 and 8, and a run at ff_hot stopped in the same way on the core as it was before the booster sources moved to vbs. A failed optran leaves nan on every node, and the run then spends minutes on an analysis that gives no figure.

The cause is the first microseconds of the power-up, where every node starts at 0 V under full supplies, and optran's step size is also its largest step. Two things that looked like a gentler start did not help. The optran ramp argument (10 us) still failed on sample 1. A supply that ramps by its own pwl gives an unpowered circuit, because optran evaluates the sources at time zero throughout, so it converged to every node at 1e-12 V. Steps of 10 ns and of 25 ns both converged on samples 1 and 4 (scratch copies of the signoff run decks, 56 s and 35 to 39 s of CPU for the operating point) and gave the same node voltages as ngspice's own gmin stepping on sample 1, to 1e-8 V. The benches now use `optran 0 0 0 25n 60u 0`.

The run was later cut to 40 us, about three times the channel's slowest start-up at the sign-off corners (then 12.2 us after the start of a 10 us supply ramp, 13.5 us since Ccomp grew to 42u x 42u, in the CI run of commit 7ee2aca with the core extracted), to save CI time. On the extracted core the noise bench at ss_cold read 1.1337 nA rms with both lengths, and the ac bench at ff_hot (nominal run) 179.71 kOhm, 844.14 kHz and 143.26 dB with both, while their CPU time fell from 65 s to 46 s and from 112 s to 91 s (`signoff sim` runs of commit 9055fe5 and of the change on top of it, one at a time beside other work).

The model bench found that Newton with ngspice's gmin and source stepping (`optran 1 1 1`, which keeps the power-up only as the fallback) converges on the whole channel at every sign-off corner, so the static benches now take their operating point that way. Plain Newton is what failed at ss_cold. Every run of the ac, noise and cmloop benches at tt and ss_cold with three mismatch samples, of boostloop and opmargin at ss_cold and ff_hot, and of the core bench at the three corners with three samples (`signoff sim`, core extracted, on the change) converged by dynamic gmin stepping with no transient fallback, and gave the figures of the CI run of commit 861d095 to the digits it prints (198.12 and 216.91 kOhm, 47.15 dB at tt sample 3, 62.46 and 62.70 deg, the opmargin margins, the core shares). The 24 runs of ac, noise and cmloop took 557 s of CPU, about a quarter of what the power-up needed.
