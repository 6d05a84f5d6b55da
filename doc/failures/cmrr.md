# Common-mode rejection over mismatch (stretch row)

The cmrr row asks for 60 dB at 1 kHz over mismatch. Attempt 1, the design in this repository, gives 42.0 dB at tt sample 1 and 42 to 80 dB over the 10 samples (schematic, ac bench in the CI run of commit d57fb13). A common-mode drain current reaches the outputs differentially through the mismatch between the two sides of the mirrors, buffers and loads. Nothing was changed for it yet. The row is a stretch row, so it is printed and gates nothing.
