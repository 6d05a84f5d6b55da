# Datasheet plots

Each figure of the datasheet is drawn by one script in this folder from the
files that named runs leave behind. `make -j2 plots` runs the benches that the
figures need, then the model's `make coverage sweep`, then the scripts. It
writes a record.txt into every run folder with the run's command and the
commit it ran at. A commit is marked "with uncommitted changes" when tracked
or new files other than the plots differed from it. Each script prints, for
every input file, its source (model, schematics, or transistors with the core
extracted), its corner, the command and the commit. `make plots` collects
those lines in sources.txt, and the same source and commit are printed under
each figure.

| figure | script | runs | source |
|---|---|---|---|
| doc/transimpedance.png | transimpedance.py | ac bench at tt, ss_cold and ff_hot, without its mismatch samples | transistors, core extracted |
| doc/noise.png | noise.py | noise bench at tt, ss_cold and ff_hot | transistors, core extracted |
| doc/search.png | search.py | channel bench at tt | transistors, core extracted |
| doc/transfer.png | transfer.py | the model's sweep_tt.csv (line) and the transfer bench at tt (points) | model, and transistors with the core extracted |
| doc/coverage.png | coverage.py | the model's coverage_CORNER.csv at the three corners | model |

The runs took 18 minutes of CPU here, 6 of them in the channel bench, so they
are kept out of CI. The
transfer bench (benches/transfer.sp) is not a bench of any configuration in
signoff/, because CI runs every one of those. It has its own configuration
here, records.toml, with the corners and cells of signoff/cromag.toml and no
rows. A script exits with a message, and writes no figure, when an input is
missing, empty or garbled, or when its run folder has no record.txt.

## What the benches write

The ac and noise benches write ac.txt and noise.txt for their own
measurements. The legends give the transimpedance at 1 kHz, the bandwidth and
the rms noise from 1 Hz to 1 kHz by the same functions that the benches'
scripts (acmeas.py, noisemeas.py) use. Both benches hold the codes at zero.

The channel bench writes channel.txt with Vdiff, done and both codes against
time. Each bit is read at 0.5 V as in the bench's own measurements, so a code
can show a one-point spike where its bits change a few ns apart (at 70 us in
the tt run).

The transfer bench gives the sensor the channel bench's 0.4 uA offset, holds
code_n at 48 (the code that the channel bench's search finds at tt, and the
model's for the same die) and steps Iin through 17 levels
of 4 us, from 0 up to +2 uA and then from -0.25 down to -2 uA, after the same
40 us power-up (optran) as the ac bench. It reads Vdiff over the last 0.75 us
of each level and prints the largest change from the 0.75 us before as
settling_mv. A dc sweep was tried first, but its power-up stopped with a time
step too small on d1 at zero input and at -2 uA, after 5 minutes of CPU each
time, so the levels are steps of a transient.

## The committed figures

All five figures were made by `make -j4 plots` at commit 5ab83cc (2026-12-21),
whose circuits and benches are those of the CI run of commit 78a260a. The runs
took 6 minutes of wall time and 14 minutes of CPU. sources.txt holds what the
five scripts printed, with each input's run and commit.
