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

RESULTS_TABLE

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

CPU_TIMES

| command | does |
|---|---|
| `make` | netlists the schematics, compiles the search logic, makes the benches' nodeset |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make signoff` | the whole sign-off, as CI runs it |
| `make crossings` | the corner crossings, outside CI, into build/crossings/summary.txt |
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
