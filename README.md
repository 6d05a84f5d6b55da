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
                                         +-> preamplifier, StrongARM latch -> cmp -> search logic -> codes
 Icalp DAC sinks from d1, Icaln DAC from d2, 8 nA steps, set by the codes
```

Vdiff = V(outp) - V(outn) = +Rt (Id1 - Id2). The input current Iin of every
bench is the field-driven change of Id1 - Id2 made by the sensor model, which
adds Iin/2 to Id1 and takes Iin/2 from Id2.

## Results

Every figure below comes from the CI run of `bash .ci/run` on a clean clone of
commit ebde3d3 on 2026-12-22, with HOME empty and shared/ beside it (the runs
of 7ee2aca and 6958e7e gave the same figures).
signoff/cromag.toml ended in SIGNOFF OPEN, with every planted fault caught and
one row of the project's own open: the buffer margin during the search at
ff_hot, which is on the pending list. signoff/cromag_core.toml ended in SIGNOFF
PASS, and the 227 tests passed. The core (cromag_core) is simulated from its
drawn layout, extracted by Magic with capacitance only, in every row; the other
cells are schematics. The datasheet (doc/datasheet.md) gives the same figures
with their margins, the curves and the trim sequence.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| channel step Vdiff/Iin after the search, 0.4 uA sensor offset (function) | at least 140 kOhm | 198.4 | 217.2 | 180.1 | met |
| transimpedance at 1 kHz (ac) | at least 140 kOhm | 198.1 | 216.9 | 179.7 | met |
| bandwidth (ac) | at least 200 kHz | 561.9 | 463.1 | 699.9 | met |
| offset after the search, worst of 10 samples | at most 30 nA | 7.0 | 5.0 | 9.0 | met |
| offset before trim, worst of 10 samples, reported | none | 127.9 nA | 137.7 nA | 118.9 nA | stretch |
| output offset at zero codes, worst of 10 samples | none | 25.3 mV | 30.1 mV | 21.3 mV | stretch |
| offset at 0 C and 70 C after a trim at 27 C, worst of 5 samples | at most 40 nA | 17.0 |  |  | met (stretch) |
| calibration range, each DAC | at least 0.9 uA | 1.017 | 0.944 | 1.142 | met |
| output common mode error, worst deviation, bias_scale 0.8 to 1.2 | at most 30 mV | 1.96 | 2.03 | 3.94 | met |
| input noise, 1 Hz to 1 kHz, Icaln at code 112 with a 0.9 uA sensor offset | at most 2 nA rms | 1.097 | 1.164 | 1.044 | met |
| CM loop phase margin | at least 55 deg | 67.7 | 70.1 | 66.9 | met |
| booster loop phase margin, worse side, 0.5 pF on each drain | at least 55 deg | 58.8 | 59.1 | 59.4 | met |
| supply current with sensor and ibias | at most 70 uA | 47.8 |  |  | met |
| start-up after a 10 us ramp | at most 50 us | 12.3 | 13.5 | 11.6 | met |
| model transimpedance against the channel's (model bench) | at most 5% | 0.00009 | | | met |
| common-mode rejection at 1 kHz over 10 samples | at least 60 dB | 45.4 |  |  | stretch, missed |
| search logic bench: failures, unknown outputs | 0 | 0, 0 | | | met |
| violations after detailed routing of the search logic | 0 | 0 | | | met |
| worst setup and hold slack at slow, 5% derate | at least 0 ns | 2999.0, 0.381 | | | met |
| worst setup and hold slack at fast, 5% derate | at least 0 ns | 2999.5, 0.101 | | | met |
| core area (drawn) | none | 63,369 um2 | | | reported |
| smaller buffer share of the drawn core, 10 samples (cromag_core.toml) | at least 0.1 uA | 0.374 | 0.376 | 0.399 | met |

The flow rows are judged at tt only, because the flow runs once and times the
slow and fast Liberty corners itself (search logic flow document). The model
bench prints its agreement at every corner, 0.0001% at ss_cold and 0.0005% at
ff_hot, and the model document explains why it is so close.

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model transimpedance (model bench) | at least 140 kOhm | 198.1 | 216.9 | 179.7 |
| CM loop phase margin at ff_hot's process, supply and passives at -20 C, bias_scale 0.8 to 1.2 | at least 55 deg | | | 60.5 |
| output after the search, referred to the input, worst of 10 samples (offset bench) | at most 30 nA | 8.1 | 7.6 | 12.0 |
| channel step after the search at bias_scale 0.8 with a 0.72 uA sensor offset | at least 140 kOhm | 198.7 | 217.4 | 180.4 |
| range bench: step of +-0.5 uA, codes held at the null of a -0.9 or +0.9 uA offset | at least 140 kOhm | 198.7 | 217.4 | 180.5 |
| range bench: smaller buffer current over the same steps | at least 0.1 uA | 0.743 | 0.766 | 0.749 |
| booster loop phase margin, worse side, Icaln at code 112 with a 0.9 uA offset | at least 55 deg | 67.0 | 66.5 | 68.1 |
| output common mode error, Icaln at code 112 with a 1.08 uA offset, bias_scale 1.2 | at most 30 mV | 1.44 | 4.54 | 0.82 |
| DAC step against 8 nA times bias_scale | within 15% | +0.1% | -7.1% | +12.4% |
| DAC DNL at the major transitions, worst of 10 samples | above -0.5 LSB | -0.33 | -0.39 | -0.29 |
| comparator kick on either input (comp bench) | at most 1 mV | 0.32 | 0.42 | 0.69 |
| comparator preamplifier gain, input 0.65 to 0.85 V | at least 5 | 8.7 | 10.3 | 7.1 |
| comparator settling to 0.1 mV after a 50 mV step | at most 1 us | 0.46 | 0.29 | 0.41 |
| comparator current | at most 2 uA | 1.44 | 1.38 | 1.54 |
| comparator noise, 1 kHz to 1 GHz, input-referred | at most 0.3 mV rms | 0.091 | 0.074 | 0.115 |
| smaller buffer share, cm bench, bias_scale 0.8 to 1.2 | at least 0.1 uA | 0.425 | 0.444 | 0.433 |
| smaller buffer share over mismatch, 10 samples | at least 0.1 uA | 0.374 | 0.376 | 0.399 |
| smaller buffer margin during the search (channel bench) | at least 0 mV | 80.6 | 149.2 | -24.2 (open) |
| sensor halves past saturation, bias_scale 0.8 to 1.2 | at least 50 mV | 53.4 | 52.2 | 57.2 |
| tail unit and cascode margin | at least 0 mV | 24.9 | 15.4 | 14.1 |
| Ibp and Ibn units and cascodes margin | at least 0 mV | 25.0 | 38.2 | 13.5 |
| buffer margin at 0.75 V | at least 0 mV | 117.9 | 187.6 | 25.1 |
| load sinks and cascodes margin | at least 0 mV | 81.7 | 133.1 | 27.9 |

The margins are vds - vdss of bench-side replicas on copies of each device's
terminal voltages (the extracted core keeps its net names but not its device
names), worst over bias_scale 0.8, 1.0 and 1.2. At the corner crossings,
which run outside CI and were last run before the DACs moved to the drains,
every margin held except the sensor halves at 1.08 V, 85 C and fast process,
which were up to 0.4 mV short of 50 mV (crossings document, and
signoff/pending). The common-mode loop was run at every crossing on commit
966ea82 (core extracted) and kept 60.5 deg or more, lowest with fast transistors at 1.32 V and
-20 C, which CI judges as the row cm_phase_margin_cold.

The buffer margin during the search at ff_hot is the one row that fails. Each
code change of a DAC on the drains moves some channel charge of its units
into the drain, and at ff_hot the buffers keep only about 25 mV past their
edge at 0.75 V, so for a few hundred ns one of them goes 24 mV into triode.
The outputs settle long before the decision 5 us later, and the search still
trims and steps (the channel and offset rows above). The three unit sizes
tried are in the design-failure note on the DAC's drain transients, and the
plan's next step gives the input stack 60 mV of room at fast and hot.

The DACs trim at the drains, so after a search both buffers carry the share s
plus half the sensor offset Ios, and the linear input range is centred on the
trimmed null and spans |Iin| up to 2 s + |Ios|: about +-1.08 uA at tt with no
offset, and -1.49 to +1.48 uA with the channel bench's 0.4 uA offset (model's
long field sweep). The range bench holds steps of +-0.5 uA at the null of
-0.9 and +0.9 uA offsets to within 0.5% of the transimpedance at every corner
(datasheet, input range and the sensor offset).

The planted faults, each a patch under tests/faults whose first lines say it
is a deliberate test bug, and what catches them in CI:

| fault | caught by |
|---|---|
| CMFB error amplifier with its inputs swapped | vcm_error |
| Ibp of 16 units in place of 15, in the schematic and drawn in the layout | model_transimpedance (0.72 to 1.13 kOhm) |
| a search that keeps a trial bit it should clear | logic_bench |
| an Ibn unit's cascode drain strapped to d1 in the layout | LVS (cromag_core.toml) |

The offset bench finds the comparator's flip by a successive approximation of
the input current, five decisions from 16 nA down to 1 nA, so each offset
figure is within 1 nA and a flip beyond 32 nA fails the row. The untrimmed
offset is the found code times the DAC unit plus the signed trimmed flip. The
drift bench takes six decisions from 32 nA. The clock's edges are built from
4 ns segments, and all 30 offset runs and all five drift runs complete
(design-failure note on the offset runs that stopped at a clock edge).

Two records run outside CI, because 10 samples cannot estimate a sigma.
`make comp-offset` found the comparator's input-referred offset over 100
mismatch samples at each corner (at commit fa8cadd, whose comparator is the
one above; tt over 99 samples, because sample 91 stopped at a clock edge of
the comp bench, which now uses 2 ns segments): sigma 0.78, 0.74 and 0.87 mV at
tt, ss_cold and ff_hot, worst 2.2 mV. `make dac-dnl` found the DNL of one DAC
over 100 samples at each corner (at commit 8580614, the DAC above): sigma at
the MSB step 0.16, 0.19 and 0.13 LSB, worst -0.39 LSB.

## Set-up and use

The project needs ngspice (with d_cosim and Icarus support), xschem, Icarus
Verilog, Yosys, Magic, Python 3 with the klayout module, the IHP SG13G2 PDK
under PDK_ROOT, OpenROAD-flow-scripts with its ihp-sg13g2 platform under
FLOW_HOME (with OpenROAD and OpenSTA), and the sign-off
command `signoff`, which judges every row of the specification. Only a run of
`signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI
prints. The Python packages come from requirements.txt and are installed by the
build. On a fresh machine these two commands do all the set-up:

    make sim BENCH=channel CORNER=tt    # the main job: the whole channel trims itself and is stepped at typical
    make test                           # the tests

The last CI run, of commit ebde3d3, took 546 s of wall time and 3,591 s of CPU
time (3,548 s user, 42 s system) on an 8-core AMD EPYC machine with no other
simulation beside it. The runs of 7ee2aca and 6958e7e on the same machine,
with the same benches, took 4,317 s and 3,864 s. The runs of 329c927 and
e63d34d before them took 6,823 s and 6,306 s on an 8-core machine with a
2.0 GHz Xeon. Benches that did not change ran 1.3 to 1.8 times faster on the
EPYC machine (offset 2,340 s on the Xeon against 1,297 to 1,773 s, channel
688 s against 384 to 447 s), so these runs would take about 5,600 to 6,700 s
on the Xeon, under the 7,000 s that CI is held to. They were not run there.
An earlier CI run, of commit 54cbeb0, with two other simulations beside it on
the Xeon, spent 6,656 s of CPU on signoff/cromag.toml alone before it stopped
on the CMFB fault, so the budget holds only on a quiet machine (design-failure
note on CI time). Each bench's share of the run of ebde3d3, as the sum of its
runs' wall times from their run folders' file times, eight runs at a time on
eight cores and one ngspice thread each:

| bench | runs | each (s) | in all (s) |
|---|---|---|---|
| offset | 30 | 36 to 53 | 1,297 |
| drift | 5 | 74 to 83 | 389 |
| channel | 6 | 57 to 70 | 384 |
| cm | 12 | 18 to 23 | 244 |
| boostloop | 6 | 23 to 52 | 191 |
| ac | 13 | 11 to 15 | 175 |
| range | 6 | 13 to 21 | 98 |
| dac | 30 | 2 to 5 | 91 |
| cmloop | 6 | 10 to 14 | 74 |
| flow | 1 | 67 | 67 |
| model | 3 | 18 to 19 | 55 |
| opmargin | 9 | 5 to 7 | 52 |
| calrange | 3 | 14 to 16 | 44 |
| startup | 3 | 10 to 12 | 33 |
| noise | 3 | 6 to 7 | 20 |
| supply | 1 | 19 | 19 |
| comp | 3 | 5 | 16 |

The specification's runs come to 3,250 s. The faults (89 s of wall time in
signoff's log), cromag_core.toml (its core bench, DRC, LVS and extraction),
the build and the tests take the rest.

The flow runs on one core inside signoff, which sets OMP_NUM_THREADS to 1. By
hand, `make flow` on 8 cores took 112 s of wall time and 156 s of CPU time
(135 s user, 21 s system) on commit 78a260a, with the same figures.

| command | does |
|---|---|
| `make` | netlists the schematics, compiles the search logic, draws the core's layout into build/layout |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make layout` | only the core's layout (Magic), build/layout/cromag_core.gds |
| `make flow` | the search logic through the stock OpenROAD flow and its STA at slow and fast, into build/flow |
| `make signoff` | the whole sign-off of both configurations, as CI runs it |
| `make -j4 crossings` | the corner crossings, outside CI, into build/crossings/ (results in doc/crossings.md) |
| `make -j2 plots` | the datasheet's plots, outside CI: their runs, the model's records, then the scripts in doc/plots/ |
| `make coverage`, `make sweep`, `make model-drift` | the model's records, outside CI, into build/model/ (results in doc/model.md) |
| `bash .ci/run` | CI: build, sign-off of every configuration in signoff/, tests |

## Repository

| folder | holds |
|---|---|
| xschem/ | the analog leaf cells as schematics |
| cells/ | the top netlist cromag.spice and the sensor bench model magfet.spice |
| benches/ | ngspice decks and the Python measurement scripts they call |
| model/ | the Python model of the channel, its bench and the decks of its block simulations |
| rtl/, tb/ | the search logic, its Icarus testbench and co-simulation wrapper |
| flow/ | the search logic's OpenROAD flow configuration, SDC, and the script that runs the flow and its STA |
| layout/ | the core's Magic script, the EXTBlock step and the PNG renderer |
| signoff/ | the channel's and the drawn core's configurations, the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings |
| tests/ | pytest cases, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet and its plots (scripts in doc/plots), channel model, cells and bias interfaces, layout, search logic flow, design review, corner crossings, design-failure notes |
