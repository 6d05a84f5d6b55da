# cromag datasheet

cromag reads a split-drain MagFET and gives a differential voltage of about
200 kOhm times the field-driven drain-current difference Iin = Id1 - Id2. Its
own offset is trimmed at zero field by two 7-bit current DACs under a
successive-approximation search. The core (mirrors, cancellation sources,
buffers and boosters) is drawn; the other cells are schematics. Each figure
names the run that made it and says whether the core was extracted.

## Pins

| pin | direction | nominal | use |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | |
| ibias | in | 2.5 uA into the pin | reference from the chip's bias block |
| vcm | in | 0.75 V | output common-mode reference, a gate only |
| vgsen | out | about 0.64 V | sensor gate |
| tail | in/out | 20 uA sink near 0.30 V | sensor source |
| d1, d2 | in/out | about 0.51 V | sensor drains |
| outp, outn | out | 0.75 V | outputs, 1 pF each |
| clk | in | 100 kHz | comparator clock, decides on the rising edge |
| cmp | out | logic | 1 when outp was above outn at the last rising edge |
| code_p6..0, code_n6..0 | in | logic | Icalp and Icaln DAC codes, MSB first |

The tail and drain voltages above are from the opmargin bench at tt and
bias_scale 1.0 with the extracted core, in the CI run of commit 759c7bd: tail
0.297 V, d1 and d2 0.506 V. The vgsen figure is from an earlier schematic run
of the same bench.

The search logic (rtl/cromag_search.sv) takes clk, rst_n (asynchronous, active
low), start and cmp, and gives both codes and done. A search begins only when
start is seen low at one falling clock edge and high at the next. Its first
decision picks the DAC that opposes the offset (cmp = 1 picks code_n), the next
seven set that DAC's bits from the MSB, and done then stays high with both
codes held until the next search. A start held high after done begins nothing.

## Operation

The NMOS reference diode (4 units of 0.625 uA) feeds a 5-unit branch into the
PMOS diode and a 33-unit tail. Ibp and Ibn are 15 PMOS units each, degenerated
by 117 kOhm of rppd and cascoded, so each supplies 15/16 of a sensor half's
10 uA. The remaining 0.625 uA a side flows through a regulated cascode: a
booster NMOS with its gate on the drain drives the buffer's gate, which divides
the buffer's input resistance by the booster's gain. Without it the sensor
half's own 250 kOhm of drain resistance took a fifth of the signal (see
doc/failures/cromag_core-current-gain.md). The boosters' sources sit on vbs,
which the bias cell holds one booster gate-source voltage below a replica of
the sensor's saturation edge, so the sensor halves keep 50 to 70 mV past
their edge at every corner. 0.15 pF of MIM on each booster output sets the
loop's phase margin with 0.5 pF of wiring on each drain.

Each output has a 200 kOhm rppd to vdd and a cascoded NMOS sink. Source
followers on both outputs and on vcm, a 600 kOhm averaging network and a
degenerated PMOS-input error amplifier with 2 pF of MIM drive the sinks' gates.
The DACs source 8 nA units into the outputs, and a StrongARM latch with an SR
latch reads the outputs once a clock period.

## Noise contributors

The channel's input-referred noise from 1 Hz to 1 kHz is given in the results
table of the README. Its split was taken from a block-level .noise run of the
core and bias with ideal 200 kOhm loads at tt, made while designing the first
cut with plain common-gate buffers and 266 kOhm of degeneration (schematic):
sensor halves 1.02 nA, Ibp and Ibn 0.14 nA, their degeneration 0.03 nA,
buffers 0.02 nA, loads 0.02 nA, 1.04 nA in all. The sensor's own flicker noise
dominates. The degeneration is now 117 kOhm, which leaves the cascodes room at
1.08 V, and the channel's noise at tt rose from 1.046 to 1.063 nA (CI runs of
commits 23f8c0b and 759c7bd, extracted core). The split has not been run
again with it. The tail, the feed and the bias cell add nothing to the
differential noise.
