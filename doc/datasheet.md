# cromag datasheet

cromag is the read-out channel for a split-drain MagFET on IHP SG13G2
(sg13_lv devices). It turns the field-driven difference of the sensor's two
drain currents, Iin = Id1 - Id2, into a differential output voltage of about
200 kOhm times Iin, and trims its own input offset to a few nA at zero field
with two 7-bit current DACs, a comparator and a successive-approximation
search. The sensor's bias current is cancelled by ratio-tracked sources, so
only 1/16 of each 10 uA drain current reaches the amplifier, and that share
follows the sensor bias over process, supply and temperature.

The core (mirrors, cancellation sources, buffers and boosters) is drawn in
Magic and is simulated from its extraction (capacitance only) in every
result below. The other analog cells are schematics, and the search logic is
SystemVerilog, co-simulated with the transistors in ngspice and taken through
the kit's stock OpenROAD flow.

## Block diagram

```
 ibias 2.5 uA -> NMOS mirror -+- tail 20 uA --------------> sensor source
                              +- feed -> PMOS mirror -+- Ibp 9.375 uA -> d1
                                                      +- Ibn 9.375 uA -> d2
 sensor d1 -> regulated cascode -> outn -+  200k rppd from vdd, NMOS sinks
        d2 -> regulated cascode -> outp -+<- followers, averaging, 5T error amplifier <- vcm 0.75 V
                                         +-> preamplifier, StrongARM latch -> cmp -> search logic -> codes
 Icalp DAC sinks from d1, Icaln DAC from d2, 8 nA steps, set by the codes
```

Vdiff = V(outp) - V(outn) = +Rt (Id1 - Id2). When Id1 rises, the buffer on d1
takes more current through its load and outn falls. cmp is 1 when outp was
above outn at the last rising clock edge.

## Pins

| pin | direction | level | driven or loaded by |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | the chip's analog supply |
| ibias | in | 2.5 uA into the pin | a current source of the chip's bias block (a PMOS mirror in the benches) |
| vcm | in | 0.75 V | a reference of 10 kOhm source resistance or less; it drives one follower gate only |
| vgsen | out | about 0.64 V | the sensor's gate; a replica output, gate load only |
| tail | in/out | 20 uA sink, 0.297 V | the sensor's common source |
| d1, d2 | in/out | 0.506 V, 10 uA each into the channel | the sensor's two drains, with up to 0.5 pF of wiring each |
| outp, outn | out | 0.75 V common mode, 200 kOhm | 1 pF each, and the comparator inside |
| clk | in | 100 kHz, rail to rail | the chip's controller, through 1 kOhm and 20 ns edges in the benches |
| cmp | out | logic, vdd | the search logic |
| code_p6..0, code_n6..0 | in | logic, vdd | the search logic; MSB first |

The tail and drain voltages are from the opmargin bench at tt and bias_scale
1.0 (core extracted) in the CI run named under Performance, which also read
the outputs at 0.7495 V. The vgsen figure is from an earlier schematic run of
the same bench. The ibias pin voltage was not printed by any bench.

The search logic (rtl/cromag_search.sv) is placed beside the channel on the
digital supply and has these ports:

| port | direction | use |
|---|---|---|
| clk | in | the same 100 kHz clock |
| rst_n | in | asynchronous reset, active low |
| start | in | a search begins when start is seen low at one falling clock edge and high at the next |
| cmp | in | the comparator's decision |
| code_p[6:0], code_n[6:0] | out | the DAC codes |
| done | out | high from the end of a search until the next start |

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| reference ibias | 2.5 uA; the sensor bias and every share scale with it (bias_scale 0.8 to 1.2 in the benches) |
| sensor | split-drain MagFET, 20 uA in all, its drains inside the calibration range of each other |
| output load | 1 pF on each output |
| clock | 100 kHz, decisions on the rising edge |
| field during the search | zero |

## Performance

Every figure in this table comes from one run of `bash .ci/run` (CI) on a clean
clone of commit 78a260a on 2026-12-21, with HOME empty. The core is simulated
from its extraction and the rest of the channel from its schematics, on
transistors. The model rows are from the model bench of the same run, whose
parameters come from block simulations made in that run. The margin column
is the worst value's distance from its limit. The model's agreement row is
judged at tt only, and its ss_cold and ff_hot figures are those that the
model bench printed there.

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| transimpedance at 1 kHz (ac) | at least 140 kOhm | 198.1 | 216.9 | 179.7 | 39.7 kOhm | extracted |
| channel step Vdiff/Iin after the search, 0.4 uA sensor offset | at least 140 kOhm | 197.4 | 216.2 | 178.9 | 38.9 kOhm | extracted |
| bandwidth, 1 pF on each output | at least 200 kHz | 675.3 | 557.3 | 841.9 | 357.3 kHz | extracted |
| offset after the search, worst of 10 samples | at most 30 nA | 7.0 | 7.0 | 9.0 | 21.0 nA | extracted |
| offset before the search, worst of 10 samples | reported | 126.6 nA | 147.3 nA | 110.5 nA | | extracted |
| output offset at zero codes, worst of 10 samples | reported | 24.1 mV | 30.0 mV | 19.1 mV | | extracted |
| calibration range, each DAC | at least 0.9 uA | 1.046 | 1.025 | 1.098 | 0.125 uA | extracted |
| output common mode error, bias_scale 0.8 to 1.2 | at most 30 mV | 1.68 | 3.81 | 2.75 | 26.2 mV | extracted |
| input noise, 1 Hz to 1 kHz | at most 2 nA rms | 1.063 | 1.134 | 1.004 | 0.866 nA | extracted |
| common-mode loop phase margin | at least 55 deg | 66.2 | 67.9 | 65.7 | 10.7 deg | extracted |
| booster loop phase margin, worse side, 0.5 pF on each drain | at least 55 deg | 62.1 | 62.5 | 62.7 | 7.1 deg | extracted |
| supply current, sensor and ibias included | at most 70 uA | 48.3 | | | 21.7 uA | extracted |
| start-up after a 10 us supply ramp | at most 50 us | 11.4 | 12.2 | 11.0 | 37.8 us | extracted |
| model transimpedance against the channel's | at most 5% | 0.00004 | 0.0002 | 0.0003 | 5.0% | model |
| model transimpedance (the project's own row) | at least 140 kOhm | 198.1 | 216.9 | 179.7 | 39.7 kOhm | model |
| offset at 0 C and 70 C after a 27 C trim, worst of 5 samples (stretch) | at most 40 nA | 11.0 | | | 29.0 nA | extracted |
| common-mode rejection at 1 kHz, worst of 10 samples (stretch) | at least 60 dB | 47.2 | | | missed by 12.9 dB | extracted |
| smaller buffer share over mismatch, 10 samples (the project's own) | at least 0.1 uA | 0.374 | 0.376 | 0.399 | 0.274 uA | extracted |
| smaller buffer margin during the search (the project's own) | at least 0 mV | 88.4 | 154.1 | 0.17 | 0.17 mV | extracted |
| search logic bench: failed checks, unknown outputs after reset | 0 | 0, 0 | | | | RTL in Icarus |
| core area | reported | 63,369 um2 | | | | layout |

Stretch rows are printed and gate nothing. The offset rows are the worst of
10 fixed-seed mismatch samples at each corner, and the drift row the worst of
5 at tt. The offset bench finds the comparator's flip by a successive
approximation of the input current in six decisions from 32 nA down to 1 nA,
so each offset figure is within 1 nA.

## Input range and the sensor offset

The DACs trim at the drains. After a search the DAC on the starved drain
takes the sensor offset Ios from that drain, so both buffers carry the share s
plus half of |Ios|, and a field input Iin adds Iin/2 to one buffer and takes
Iin/2 from the other. A buffer therefore runs out at |Iin| = 2 s + |Ios|, about
1.08 uA at tt with no sensor offset, and the range widens as the offset grows,
up to the end of the calibration range. The range bench checks this on
transistors: with the codes held at the null of a sensor offset of -0.9 uA or
+0.9 uA, steps of -0.5 and +0.5 uA read within 0.5% of the small-signal
transimpedance at every corner, and the smaller buffer keeps 0.74 uA or
more (Performance). A sensor offset beyond the calibration range (0.944 uA at
ss_cold for the nominal die) cannot be trimmed, and the search then ends at
full code with the output off its null.

## Curves

The five figures below were drawn by `make -j4 plots` at commit 5ab83cc, whose
circuits and benches are those of the CI run named above. Each names its
source under the plot.

### Transfer

![Vdiff against Iin, model and transistors](transfer.png)

Both curves are for the channel bench's die at tt: a 0.4 uA geometric sensor
offset, trimmed by the search to code_n 48. The line is the model's long field
sweep and the points are the transfer bench on transistors with code_n held at
48 (benches/transfer.sp, core extracted). The output clips where the buffer
that loses current is cut off. The trim works at the outputs and leaves the
sensor offset in the buffer shares, so the linear range is not centred: the
model's runs from -1.49 to +0.69 uA at tt, and about +-1.1 uA without a sensor
offset (model document, long field sweep).

### Transimpedance against frequency

![Transimpedance against frequency at three corners](transimpedance.png)

The ac bench at tt, ss_cold and ff_hot, zero codes, core extracted. The
output pole of the 200 kOhm loads and about 1.2 pF sets the bandwidth.

### Input noise

![Input-referred current noise density](noise.png)

The noise bench at the three corners, referred to Iin. The sensor halves'
flicker noise dominates below 1 kHz. The comparator is clocked and ngspice has
no periodic noise analysis, so the comparator's own noise is only an
estimate from .noise of its input stage (about 0.2 mV rms at its input, model
bench), and it does not enter this figure.

### Trim coverage

![Trimmed offset of 10,000 model dies](coverage.png)

The model's trim coverage at each corner: 10,000 dies whose mismatch comes
from seeded instance runs of the blocks at that corner, each trimmed by the
search with the comparator's offset and a noisy decision. All of them end
within 30 nA, with a trimmed sigma of 4.9 to 5.2 nA and a worst die of 14.6 nA
(model document, trim coverage).

### Layout of the core

![Drawn core](cromag_core_layout.png)

The core is 63,369 um2. The NMOS and PMOS mirrors are common-centroid arrays
with dummies at both ends, and the buffers and boosters are mirrored about one
centre line (layout document).

## Trim sequence

The chip's controller trims the channel at zero field after power-up, and
again whenever it wants, with rst_n, start and done. The codes stay on the
DAC inputs until the next search.

1. Hold rst_n low while the supply and ibias come up. The outputs settle
   within 12.2 us of the start of a 10 us supply ramp at every corner
   (start-up bench). The benches release rst_n at 12 us.
2. Raise start for at least one clock period, changing it 1 ns to 1 us after
   a rising clock edge. The logic sees it at the next falling edge, clears
   both codes and lowers done.
3. The comparator decides at each rising edge and the logic acts at the
   falling edge after it. The first decision, with both codes at zero, picks
   the DAC that opposes the offset (cmp = 1 picks code_n). The next seven set
   that DAC's bits from the MSB, and each trial bit is kept while the sign has
   not flipped.
4. done rises at the falling edge of the eighth decision, 80 us after the
   falling edge that saw start, and stays high with both codes held.

| event | time from the falling edge that sees start |
|---|---|
| codes cleared, done low | 0 |
| first decision (rising edge), DAC picked (falling edge) | 5 us, 10 us |
| decision k of the bits, k = 1 to 7, and its code change | 5 + 10 k us, 10 + 10 k us |
| done high, codes final | 80 us |

Codes change 5 us before each decision, which leaves about 20 output time
constants for the DAC and the outputs to settle. The flow's timing
constraints ask the controller for rst_n and start between 1 ns and 1 us
after a rising edge, and give the codes and done 2 us before the next rising
edge (search logic flow document).

![The search and two input steps at tt](search.png)

The channel bench at tt on transistors (core extracted) with a 0.4 uA sensor
offset: reset released at 12 us, start at 22 us, the first code change at
40 us, done near 110 us, then Iin steps of +0.5 uA and -0.5 uA. The search
ends on code_n 48, and the steps read about 197 kOhm.

## Operation

The NMOS reference diode (4 units of 0.625 uA) feeds a 5-unit branch into the
PMOS diode and a 33-unit tail. Ibp and Ibn are 15 PMOS units each, degenerated
by 117 kOhm of rppd and cascoded, so each supplies 15/16 of a sensor half's
10 uA. The remaining 0.625 uA a side flows through a regulated cascode: a
booster NMOS with its gate on the drain drives the buffer's gate, which divides
the buffer's input resistance by the booster's gain. Without it the sensor
half's own 250 kOhm of drain resistance took a fifth of the signal
(design-failure note on the core's current gain). The boosters' sources sit on
vbs, which the bias cell holds one booster gate-source voltage below a replica
of the sensor's saturation edge, so the sensor halves keep 50 to 70 mV past
their edge at the sign-off corners. 0.15 pF of MIM on each booster output sets
the loop's phase margin with 0.5 pF of wiring on each drain.

Each output has a 200 kOhm rppd to vdd and a cascoded NMOS sink. Source
followers on both outputs and on vcm, a 600 kOhm averaging network and a
degenerated PMOS-input error amplifier with 2 pF of MIM drive the sinks' gates.
Each DAC sinks 8 nA units from a drain, Icalp from d1 and Icaln from d2, so
after a trim both buffers carry the share plus half the sensor offset. A
continuous-time preamplifier (gain 7 to 10) feeds a StrongARM latch with an SR
latch, which reads the outputs once a clock period.

## Noise contributors

The channel's input-referred noise from 1 Hz to 1 kHz is given in the
performance table. Its split was taken from a block-level .noise run of the
core and bias with ideal 200 kOhm loads at tt, made while the first cut with
plain common-gate buffers and 266 kOhm of degeneration was designed
(schematic): sensor halves 1.02 nA, Ibp and Ibn 0.14 nA, their degeneration
0.03 nA, buffers 0.02 nA, loads 0.02 nA, 1.04 nA in all. The sensor's own
flicker noise dominates. The degeneration is now 117 kOhm, and the channel's
noise at tt rose from 1.046 to 1.063 nA (CI runs of commits 23f8c0b and
759c7bd, extracted core). The split has not been run again. The model's
block noise (core block against the output-node block) gives the same
1.063 nA at tt (model document).

## Search logic implementation

The search is 25 registers. After the stock OpenROAD flow for ihp-sg13g2 it
is 177 cells on a 124 um square die (search logic flow document, from
`signoff sim` of the flow bench on commit 01e1224). OpenSTA times it at the
slow Liberty (1.08 V, 125 C) and the fast one (1.32 V, -40 C) with a 5%
derate. The figures below are from the flow bench of the CI run named under
Performance:

| figure | limit | value |
|---|---|---|
| violations left after detailed routing | 0 | 0 |
| worst setup slack, slow | at least 0 ns | 2999.0 ns |
| worst hold slack, slow | at least 0 ns | 0.369 ns |
| worst setup slack, fast | at least 0 ns | 2999.5 ns |
| worst hold slack, fast | at least 0 ns | 0.097 ns |

The setup slack is large because the codes have microseconds to reach the
DACs. The worst hold path is the done register into itself at the fast
corner.

## Corner crossings

The sign-off corners move process, supply, temperature and the passives
together, so each block's shortest bench was also run once at the crossings
that the specification's ranges allow (`make -j4 crossings` on commit 759c7bd,
core extracted, crossings document). Every locked limit holds at every
crossing:

| crossing | vcm_error (mV) | cal. range (uA) | start-up (us) | booster PM (deg) | sensor margin (mV) |
|---|---|---|---|---|---|
| limit or bound | at most 30 | at least 0.9 | at most 50 | at least 55 | at least 50 |
| ss, 1.08 V, 85 C | 6.30 | 1.045 | 12.8 | 64.8 | 54.1 |
| ff, 1.32 V, -20 C | 2.23 | 1.050 | 10.5 | 59.9 | 50.5 |
| ff, 1.08 V, 85 C, res wcs | 16.21 | 1.085 | 12.2 | 64.1 | **49.6** |
| sf, 1.2 V, 27 C | 1.89 | 1.046 | 11.5 | 62.2 | 55.1 |
| fs, 1.2 V, 27 C | 1.54 | 1.046 | 11.4 | 62.1 | 51.9 |
| ss, 1.08 V, -20 C, res bcs | 2.46 | 1.026 | 11.3 | 62.0 | 51.6 |
| ff, 1.32 V, 85 C, res wcs | 1.67 | 1.098 | 11.8 | 63.1 | 57.7 |

The common-mode error and the sensor margin are the worst over bias_scale 0.8,
1.0 and 1.2. The crossings were run before the changes that shortened the
benches for CI (shorter power-up and flip search), which do not touch the
circuit.

## Not simulated or not met

- The sensor halves at ff, 1.08 V, 85 C keep 49.6 to 49.8 mV past their
  saturation edge, up to 0.4 mV short of the project's own 50 mV bound (corner
  crossings). The attempts are in the design-failure note on the input
  stack's headroom.
- Common-mode rejection at 1 kHz, a stretch row, is missed: 47.2 dB
  worst over 10 samples against 60 dB (design-failure note on common-mode
  rejection).
- The search nulls the comparator's decision, not the output. The latch's
  own offset (about 3.8 mV sigma of the input pair, model) stays at the
  output after the search, so the output can be up to about 50 nA from its
  null at the input while the flip row reads a few nA (review runs on copies
  of the offset and channel benches, core extracted, cromag architecture,
  review of the corners and the drawn core). The flip row is the specification's definition
  of the trimmed offset and is met.
- The DACs trim at the outputs, so a sensor offset stays in the buffer shares
  and narrows the linear range on one side. Near the end of the calibration
  range (0.9 uA) the starved buffer carries under 0.1 uA and a +0.5 uA step
  reads 136.8 kOhm at tt and 126.5 kOhm at ff_hot (channel bench with a
  0.9 uA sensor offset, same review). The benches judge offsets up to
  0.4 uA.
- Noise is from .noise only. The comparator's noise is an estimate, and no
  bench adds noise to a transient.
- The model's transfer is straight between hard clips, its bandwidth is a
  single pole (3 to 9% below the ac bench), and its mismatch leaves out the
  buffers, boosters, bias cell, common-mode loop, DAC switches and the latch
  (model document).
- The search logic's layout has no DRC or LVS run of its own, and its STA
  uses the flow's single extraction at both Liberty corners (search logic flow
  document).
- The chopping of the sensor bias and the three sensor axes are not built.
