# cromag

cromag is the read-out channel for a split-drain MagFET on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -20 to 85 C). It turns the small field-driven
difference of the sensor's two drain currents into a differential voltage at
200 kOhm, and trims its own input offset to a few nA with two current DACs, a
comparator and a successive-approximation search.

Most of each 10 uA drain current is supplied by a cancellation source, so only
a 0.625 uA share reaches the amplifier. The cancellation is ratio-tracked: one
NMOS mirror fed by the 2.5 uA reference sets both the 20 uA sensor tail and the
PMOS mirror that makes Ibp and Ibn (15/16 of a drain current each), so the
share follows process, supply and temperature. A regulated-cascode buffer on
each drain passes the share and the signal on top of it into a 200 kOhm rppd
load, and a common-mode loop holds the outputs at 0.75 V.

```
 ibias 2.5 uA -> NMOS mirror -+- tail 20 uA --------------> sensor source
                              +- feed -> PMOS mirror -+- Ibp 9.375 uA -> d1
                                                      +- Ibn 9.375 uA -> d2
 sensor d1 -> regulated cascode -> outn -+  200k rppd from vdd, NMOS sinks
        d2 -> regulated cascode -> outp -+<- followers, averaging, 5T error amplifier <- vcm 0.75 V
                                         +<- Icalp DAC (outp), Icaln DAC (outn), 8 nA steps
                                         +-> StrongARM comparator -> cmp -> search logic -> codes
```

Vdiff = V(outp) - V(outn) = +Rt (Id1 - Id2). The input current Iin of every
bench is the field-driven change of Id1 - Id2 made by the sensor model, which
adds Iin/2 to Id1 and takes Iin/2 from Id2.

## Results

Every figure below comes from the schematic netlists (no layout is drawn
yet), from the CI run of `bash .ci/run` on a clean clone of commit 880d0dd on
2026-12-20, which ended in SIGNOFF OPEN with its 39 tests passed. Rows marked
pending are in signoff/pending with their reason.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| channel step Vdiff/Iin after the search (function) | at least 140 kOhm | 198.2 | 217.1 | 178.2 | met |
| transimpedance at 1 kHz (ac) | at least 140 kOhm | 198.2 | no operating point | 178.4 | pending |
| bandwidth (ac) | at least 200 kHz | 639.8 | no operating point | 753.3 | pending |
| offset after the search, worst of 10 samples | at most 30 nA | 6.7 | 8.2 (8 of 10 ran) | 7.7 | pending |
| offset before trim, worst sample, reported | none | 117.0 nA | 133.4 nA (8 of 10 ran) | 102.0 nA | stretch |
| output offset at zero codes, worst sample | none | 24.0 mV | 29.1 mV | 19.2 mV | stretch |
| offset at 0 C and 70 C after a trim at 27 C, 5 samples | at most 40 nA | 10.7 (4 of 5 ran) | | | stretch |
| calibration range, each DAC | at least 0.9 uA | 1.045 | 1.024 | 1.102 | met |
| output common mode error, bias_scale 0.8 to 1.2 | at most 30 mV | 1.78 | 4.02 | 2.77 | met |
| input noise, 1 Hz to 1 kHz | at most 2 nA rms | 1.04 | no operating point | 0.99 | pending |
| CM loop phase margin | at least 55 deg | 67.0 | no operating point | 66.8 | pending |
| booster loop phase margin | at least 55 deg | | | | not built |
| supply current with sensor and ibias | at most 70 uA | 46.7 | | | met |
| start-up after a 10 us ramp | at most 50 us | 11.7 | 12.8 | 11.5 | met |
| smaller buffer share, cm bench, bias_scale 0.8 to 1.2 (own row) | at least 0.1 uA | 0.438 | 0.467 | 0.441 | met |
| smaller buffer share over mismatch (own row) | at least 0.1 uA | 0.445 | 0.464 (8 of 10 ran) | 0.458 | pending |
| common-mode rejection at 1 kHz over mismatch | at least 60 dB | 42.0 | | | stretch, missed |
| search logic bench: failures, unknown outputs | 0 | 0, 0 | | | met |
| model agreement, flow and slack, core area | | | | | not built |

The offset bench finds the comparator's flip by a successive approximation of
the input current, nine decisions from 64 nA down to 0.25 nA, so each offset
figure is within 0.25 nA. The untrimmed offset is the found code times the DAC
unit plus the signed trimmed flip. Runs that did not finish stopped with a time
step too small on d1 (offset at ss_cold samples 4 and 9, drift sample 5).

The ss_cold gaps are ngspice failing to find the channel's operating point
there (doc/failures/simulation-operating-point.md). The channel itself powers
up and works at ss_cold, as the channel, calrange and startup rows show.

## Set-up and use

The project needs ngspice (with d_cosim and Icarus support), xschem, Icarus
Verilog, Yosys, Python 3, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off
command `signoff`, which judges every row of the specification. Only a run of
`signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI
prints. The Python packages come from requirements.txt and are installed by the
build. On a fresh machine these two commands do all the set-up:

    make sim BENCH=channel CORNER=tt    # the main job: the whole channel trims itself and is stepped at typical
    make test                           # the tests

CPU time of each bench's run at tt, one ngspice thread, taken from its run
folder's file times in the same CI run, with eight runs at a time on eight
cores: ac 27 s, calrange 11 s, channel 167 s, cm 66 s for each bias_scale,
cmloop 26 s, noise 16 s, startup 65 s, supply 78 s, offset 94 s and drift
158 s for each sample. The mismatch benches repeat their run for every sample
(10 at each of three corners for offset, 10 at tt for ac, 5 at tt for drift).
The whole CI run took 1122 s of wall time and 6989 s of CPU time (user and
system) on 8 cores. A second CI run, on commit 1c1d4c0, gave exactly the same
figures and took 1433 s of wall time and 9205 s of CPU time, with every bench
10 to 50% slower on the same work.

| command | does |
|---|---|
| `make` | netlists the schematics, compiles the search logic, draws the core's layout into build/layout |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make signoff` | the whole sign-off, as CI runs it |
| `make -j4 crossings` | the corner crossings, outside CI, into build/crossings/ (results in doc/crossings.md) |
| `bash .ci/run` | CI: build, sign-off of every configuration in signoff/, tests |

## Repository

| folder | holds |
|---|---|
| xschem/ | the analog leaf cells as schematics |
| cells/ | the top netlist cromag.spice and the sensor bench model magfet.spice |
| benches/ | ngspice decks and the Python measurement scripts they call |
| rtl/, tb/ | the search logic, its Icarus testbench and co-simulation wrapper |
| signoff/ | the configuration, the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings |
| tests/ | pytest cases, with their inputs in tests/cases |
| doc/ | cells and bias interfaces, design review, design-failure notes |
