# cromag_search: a start raised in the first period after the reset release was lost

With rst_n released 0.1 us after a rising edge and start raised 0.1 us after the next rising edge, held for one period, done never rose and both codes stayed 0 in Icarus, so the channel kept its untrimmed offset and a controller waiting for done waited for ever. start_seen was reset to 1 and updated only at the falling edges that act on a decision. The first falling edge after the release follows no rising edge out of reset, so it did not act, and start_seen still held its reset value at the next falling edge, where start was already high: the rise was taken for a start held through reset. The testbench's cases had all waited two or more rising edges after a release, and the co-simulated benches raise start 10 us after theirs, with an acting falling edge between. start_seen now has its own falling-edge register that samples start at every falling edge after the release; the logic bench's case start_after_release covers it, and a test plants the old sampling in a copy and expects that case to miss.
