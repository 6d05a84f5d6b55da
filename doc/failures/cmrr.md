# Common-mode rejection over mismatch (stretch row)

The cmrr row asks for 60 dB at 1 kHz over mismatch. Attempt 1, the design in this repository, gives 42.0 dB at tt sample 1 and 42 to 80 dB over the 10 samples (schematic, ac bench in the CI run of commit d57fb13). A common-mode drain current reaches the outputs differentially through the mismatch between the two sides of the mirrors, buffers and loads. Nothing was changed for it yet. The row is a stretch row, so it is printed and gates nothing.

Attempt 2 moved the ac bench's common-mode test current. In attempt 1 it ran from d1 and d2 into the tail, so it returned through the sensor halves and the buffers saw only about 3.5e-5 of it, and the figure measured the sensor's mismatch. The current now runs from d1 and d2 to vss, and nearly all of it reaches the outputs. The ac bench at tt over the row's 10 samples (schematic, `signoff sim -j 1 signoff/cromag.toml ac --corner tt`, operating point by a 60 us optran) gave the following, 166 dB for the nominal run, which has no mismatch.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| cmrr, dB | 63.34 | 65.02 | 60.82 | 66.24 | 55.37 | 60.02 | 64.68 | 51.71 | 66.76 | 53.88 |

Seven samples meet 60 dB, and the row's figure is the worst, 51.7 dB at sample 8, so the row is still missed. We split sample 8 at 1 kHz in a scratch copy of its run deck, with 1 A drawn from each drain and each sink's current read from its 50 kOhm degeneration. The buffers pass 0.9953 A and 0.9963 A to the outputs, and the sinks take 0.9839 A and 0.9823 A, because the common-mode loop leaves only about 1.2% of the current in the loads. The differential output is the 200 kOhm load times the buffers' difference (1.0e-3 A, about 40%) less the sinks' difference (-1.6e-3 A, about 60%), which gives 514 V/A against a transimpedance of 198 kOhm.

The two parts come from different blocks. The buffers' part is the mismatch of the 0.4% of the current that the sensor halves' drain resistance, the Ibp and Ibn cascodes and the boosters keep from each output. The sinks' part is the mismatch of the two load sinks' transconductance with their degeneration, because the common-mode loop returns the whole common-mode current through two separate sinks. Load resistor mismatch counts little, since the loop holds the common-mode output to about 2.7 kV/A, 1.3% of what the loads alone would give. To reach 60 dB on every sample the sum must stay below 1e-3 of the common-mode current, so both parts must come down by 2.5 times or more. That needs sinks with much larger degeneration against their 1/gm, and larger matched rppd, or a common-mode correction that does not pass through two separate sinks. Neither was tried here.

With the DACs on the drains and the comparator's preamplifier, the CI run of
commit 329c927 read 45.35 dB at tt sample 2, the worst of the 10 samples, and
only one sample reached 60 dB. No new attempt was made in that change.
