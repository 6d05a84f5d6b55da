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
commit 78a260a on 2026-12-21, with HOME empty and shared/ beside it.
signoff/cromag.toml and signoff/cromag_core.toml both ended in SIGNOFF PASS,
with every planted fault caught, and the 172 tests passed. The core
(cromag_core) is simulated from its drawn layout, extracted by Magic with
capacitance only, in every row; the other cells are schematics. The datasheet
(doc/datasheet.md) gives the same figures with their margins, the curves and
the trim sequence.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| channel step Vdiff/Iin after the search, 0.4 uA sensor offset (function) | at least 140 kOhm | 197.4 | 216.2 | 178.9 | met |
| transimpedance at 1 kHz (ac) | at least 140 kOhm | 198.1 | 216.9 | 179.7 | met |
| bandwidth (ac) | at least 200 kHz | 675.3 | 557.3 | 841.9 | met |
| offset after the search, worst of 10 samples | at most 30 nA | 7.0 | 7.0 | 9.0 | met |
| offset before trim, worst of 10 samples, reported | none | 126.6 nA | 147.3 nA | 110.5 nA | stretch |
| output offset at zero codes, worst of 10 samples | none | 24.1 mV | 30.0 mV | 19.1 mV | stretch |
| offset at 0 C and 70 C after a trim at 27 C, worst of 5 samples | at most 40 nA | 11.0 |  |  | met (stretch) |
| calibration range, each DAC | at least 0.9 uA | 1.046 | 1.025 | 1.098 | met |
| output common mode error, worst deviation, bias_scale 0.8 to 1.2 | at most 30 mV | 1.68 | 3.81 | 2.75 | met |
| input noise, 1 Hz to 1 kHz | at most 2 nA rms | 1.063 | 1.134 | 1.004 | met |
| CM loop phase margin | at least 55 deg | 66.2 | 67.9 | 65.7 | met |
| booster loop phase margin, worse side, 0.5 pF on each drain | at least 55 deg | 62.1 | 62.5 | 62.7 | met |
| supply current with sensor and ibias | at most 70 uA | 48.3 |  |  | met |
| start-up after a 10 us ramp | at most 50 us | 11.4 | 12.2 | 11.0 | met |
| model transimpedance against the channel's (model bench) | at most 5% | 0.00004 | | | met |
| common-mode rejection at 1 kHz over 10 samples | at least 60 dB | 47.2 |  |  | stretch, missed |
| search logic bench: failures, unknown outputs | 0 | 0, 0 | | | met |
| violations after detailed routing of the search logic | 0 | 0 | | | met |
| worst setup and hold slack at slow, 5% derate | at least 0 ns | 2999.0, 0.369 | | | met |
| worst setup and hold slack at fast, 5% derate | at least 0 ns | 2999.5, 0.097 | | | met |
| core area (drawn) | none | 63,369 um2 | | | reported |
| smaller buffer share of the drawn core, 10 samples (cromag_core.toml) | at least 0.1 uA | 0.374 | 0.376 | 0.399 | met |

The flow rows are judged at tt only, because the flow runs once and times the
slow and fast Liberty corners itself (search logic flow document). The model
bench prints its agreement at every corner, 0.0002% at ss_cold and 0.0003% at
ff_hot, and the model document explains why it is so close.

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model transimpedance (model bench) | at least 140 kOhm | 198.1 | 216.9 | 179.7 |
| smaller buffer share, cm bench, bias_scale 0.8 to 1.2 | at least 0.1 uA | 0.424 | 0.444 | 0.432 |
| smaller buffer share over mismatch, 10 samples | at least 0.1 uA | 0.374 | 0.376 | 0.399 |
| smaller buffer margin during the search (channel bench) | at least 0 mV | 88.4 | 154.1 | 0.2 |
| sensor halves past saturation, bias_scale 0.8 to 1.2 | at least 50 mV | 53.4 | 52.2 | 57.2 |
| tail unit and cascode margin | at least 0 mV | 24.9 | 15.4 | 14.1 |
| Ibp and Ibn units and cascodes margin | at least 0 mV | 25.0 | 38.2 | 13.5 |
| buffer margin at 0.75 V | at least 0 mV | 115.9 | 185.8 | 23.1 |
| load sinks and cascodes margin | at least 0 mV | 75.2 | 128.8 | 23.1 |

The margins are vds - vdss of bench-side replicas on copies of each device's
terminal voltages (the extracted core keeps its net names but not its device
names), worst over bias_scale 0.8, 1.0 and 1.2. At the corner crossings,
which run outside CI, every margin holds except the sensor halves at 1.08 V,
85 C and fast process, which are up to 0.4 mV short of 50 mV (crossings
document, and signoff/pending).

The planted faults, each a patch under tests/faults whose first lines say it
is a deliberate test bug, and what catches them in CI:

| fault | caught by |
|---|---|
| CMFB error amplifier with its inputs swapped | vcm_error |
| Ibp of 16 units in place of 15, in the schematic and drawn in the layout | model_transimpedance (0.7 to 1.1 kOhm) |
| a search that keeps a trial bit it should clear | logic_bench |
| an Ibn unit's cascode drain strapped to d1 in the layout | LVS (cromag_core.toml) |

The offset bench finds the comparator's flip by a successive approximation of
the input current, six decisions from 32 nA down to 1 nA, so each offset
figure is within 1 nA. The untrimmed offset is the found code times the DAC
unit plus the signed trimmed flip. The clock's edges are built from 4 ns
segments, and all 30 offset runs and all five drift runs complete
(design-failure note on the offset runs that stopped at a clock edge).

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

Wall time of each bench's run in the CI run of commit 78a260a, taken from its
run folder's file times, with eight runs at a time on eight cores and one
ngspice thread each: ac 21 to 35 s, boostloop 44 to 59 s, calrange 31 s,
channel 278 to 307 s, cm 64 to 83 s for each bias_scale, cmloop 26 to 33 s,
drift 194 to 230 s, flow 143 s, model 34 to 37 s, noise 11 to 18 s, offset
127 to 176 s, opmargin 13 to 17 s, startup 121 to 135 s, supply 125 s, and
the core bench of cromag_core.toml 4 to 12 s. The mismatch benches repeat
their run for every sample (10 at each of three corners for offset and the
core bench, 10 at tt for ac, 5 at tt for drift). The whole CI run took
1,529 s of wall time and 9,737 s of CPU time (9,662 s user, 75 s system) on
an 8-core machine with a 2.0 GHz Xeon. That is under 3 hours but over the
7,000 s that CI is held to; the offset bench alone is about half of it
(design-failure note on CI time). The CI run of commit 861d095, before the
static benches found their operating points by gmin stepping, had taken
12,375 s of CPU and 48 minutes. A last CI run, of commit 10ce14c (a model
bench that takes the flip search's constants from benches/flip.py, and docs),
gave the same figures and verdicts in 10,106 s of CPU (10,027 s user, 79 s
system) and 27 minutes, so the CPU time varies by about 4% from run to run
here.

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
