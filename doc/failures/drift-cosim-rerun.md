# Drift bench: the search logic cannot run twice in one ngspice run

The drift bench trims at 27 C and then needs the flip current at 0 C and 70 C with the same codes and the same mismatch sample. Rerunning the transient after `option temp` in one deck stopped the logic: Icarus printed "This VVP simulation has already run and can not be reused", and the d_cosim instance then had no inputs or outputs. A second ngspice process would draw its own mismatch sample, so it cannot stand in.

The deck now runs the search only in its first transient. It reads the codes, sets `held=1` and the codes by alterparam, and an `.if` block swaps the co-simulated search for the bench's code sources (benches/static.inc) before each `reset`. Each held run sets its temperature after the reset, because a reset returns to the deck's own temperature. A scratch copy of the drift deck for mismatch sample 1 at tt (schematic), with the held run at 27 C, found the same codes (14 and 0) and the same flip current (1.733 nA) as the offset bench's sample 1 in a `make sim BENCH=offset CORNER=tt` run of the same day, so the sample survives the reset.

The flip current itself is found by a successive approximation in the stimulus (benches/flip.inc) rather than by a second logic model, for the same reason.
