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
| start | in | a search begins when start is seen low at one falling clock edge after the reset release and high at the next |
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
clone of commit ebde3d3 on 2026-12-22, with HOME empty (the runs of 7ee2aca
and 6958e7e gave the same figures). The core is simulated
from its extraction and the rest of the channel from its schematics, on
transistors. The model rows are from the model bench of the same run, whose
parameters come from block simulations made in that run. The margin column
is the worst value's distance from its limit. The model's agreement row is
judged at tt only, and its ss_cold and ff_hot figures are those that the
model bench printed there.

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| transimpedance at 1 kHz (ac) | at least 140 kOhm | 198.1 | 216.9 | 179.7 | 39.7 kOhm | extracted |
| channel step Vdiff/Iin after the search, 0.4 uA sensor offset | at least 140 kOhm | 198.4 | 217.2 | 180.1 | 40.1 kOhm | extracted |
| bandwidth, 1 pF on each output | at least 200 kHz | 561.9 | 463.1 | 699.9 | 263.1 kHz | extracted |
| offset after the search, worst of 10 samples | at most 30 nA | 7.0 | 5.0 | 9.0 | 21.0 nA | extracted |
| offset before the search, worst of 10 samples | reported | 127.9 nA | 137.7 nA | 118.9 nA | | extracted |
| output offset at zero codes, worst of 10 samples | reported | 25.3 mV | 30.1 mV | 21.3 mV | | extracted |
| calibration range, each DAC | at least 0.9 uA | 1.017 | 0.944 | 1.142 | 0.044 uA | extracted |
| output common mode error, bias_scale 0.8 to 1.2 | at most 30 mV | 1.96 | 2.03 | 3.94 | 26.1 mV | extracted |
| input noise, 1 Hz to 1 kHz, Icaln at code 112 with a 0.9 uA sensor offset | at most 2 nA rms | 1.097 | 1.164 | 1.044 | 0.836 nA | extracted |
| common-mode loop phase margin | at least 55 deg | 67.7 | 70.1 | 66.9 | 11.9 deg | extracted |
| common-mode loop phase margin at ff_hot's process, supply and passives at -20 C, bias_scale 0.8 to 1.2 (the project's own) | at least 55 deg | | | 60.5 | 5.5 deg | extracted |
| booster loop phase margin, worse side, 0.5 pF on each drain | at least 55 deg | 58.8 | 59.1 | 59.4 | 3.8 deg | extracted |
| supply current, sensor and ibias included | at most 70 uA | 47.8 | | | 22.2 uA | extracted |
| start-up after a 10 us supply ramp | at most 50 us | 12.3 | 13.5 | 11.6 | 36.5 us | extracted |
| model transimpedance against the channel's | at most 5% | 0.00009 | 0.0001 | 0.0005 | 5.0% | model |
| model transimpedance (the project's own row) | at least 140 kOhm | 198.1 | 216.9 | 179.7 | 39.7 kOhm | model |
| offset at 0 C and 70 C after a 27 C trim, worst of 5 samples (stretch) | at most 40 nA | 17.0 | | | 23.0 nA | extracted |
| common-mode rejection at 1 kHz, worst of 10 samples (stretch) | at least 60 dB | 45.4 | | | missed by 14.7 dB | extracted |
| output after the search, referred to the input, worst of 10 samples (the project's own) | at most 30 nA | 8.1 | 7.6 | 12.0 | 18.0 nA | extracted |
| channel step at bias_scale 0.8 with a 0.72 uA sensor offset (the project's own) | at least 140 kOhm | 198.7 | 217.4 | 180.4 | 40.4 kOhm | extracted |
| step of +-0.5 uA with the codes at the null of a -0.9 or +0.9 uA offset (the project's own) | at least 140 kOhm | 198.7 | 217.4 | 180.5 | 40.5 kOhm | extracted |
| smaller buffer current over the same steps (the project's own) | at least 0.1 uA | 0.743 | 0.766 | 0.749 | 0.643 uA | extracted |
| booster loop at the null of a 0.9 uA offset, worse side (the project's own) | at least 55 deg | 67.0 | 66.5 | 68.1 | 11.5 deg | extracted |
| common mode with Icaln at the null of a 1.08 uA offset, bias_scale 1.2 (the project's own) | at most 30 mV | 1.44 | 4.54 | 0.82 | 25.5 mV | extracted |
| DAC step against 8 nA times bias_scale (the project's own) | within 15% | +0.1% | -7.1% | +12.4% | 2.6% | schematic DAC |
| DAC DNL at the major transitions, worst of 10 samples (the project's own) | above -0.5 LSB | -0.33 | -0.39 | -0.29 | 0.11 LSB | schematic DAC |
| smaller buffer share over mismatch, 10 samples (the project's own) | at least 0.1 uA | 0.374 | 0.376 | 0.399 | 0.274 uA | extracted |
| smaller buffer margin during the search (the project's own) | at least 0 mV | 80.6 | 149.2 | -24.2 | missed by 24.2 mV, pending | extracted |
| search logic bench: failed checks, unknown outputs after reset | 0 | 0, 0 | | | | RTL in Icarus |
| core area | reported | 63,369 um2 | | | | layout |

Stretch rows are printed and gate nothing. The offset rows are the worst of
10 fixed-seed mismatch samples at each corner, and the drift row the worst of
5 at tt. The offset bench finds the comparator's flip by a successive
approximation of the input current in five decisions from 16 nA down to 1 nA,
so each offset figure is within 1 nA, and the drift bench takes six from
32 nA.

The comparator (comp bench, nominal die, the same CI run) has a preamplifier
gain of 8.7, 10.3 and 7.1 at tt, ss_cold and ff_hot (the smallest over inputs
of 0.65 to 0.85 V), settles to 0.1 mV within 0.46 us of a 50 mV step, draws
1.44 to 1.54 uA, kicks either input by 0.69 mV at most and has 0.074 to
0.115 mV rms of noise from 1 kHz to 1 GHz, input-referred. Two records run
outside CI, because 10 samples cannot estimate a sigma:

| record | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| comparator offset, sigma over 100 samples (mV) | 0.78 | 0.74 | 0.87 | `make comp-offset` at commit fa8cadd; tt over 99 samples, sample 91 stopped at a clock edge of the comp bench, which now uses 2 ns segments |
| worst comparator offset of the 100 (mV) | 2.10 | 2.02 | 2.18 | the same |
| DAC DNL at the MSB step, sigma over 100 samples (LSB) | 0.16 | 0.19 | 0.13 | `make dac-dnl` at commit 8580614 |
| worst DNL at any major transition of the 100 (LSB) | -0.33 | -0.39 | -0.29 | the same |

At ff_hot three comparator sigmas over the 179.7 kOhm transimpedance are
14.6 nA, and with one 9 nA DAC step the trimmed output stays inside 30 nA.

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

The five figures below were drawn by `make -j4 plots` at commit ae7f8f8, whose
circuits and benches are those of the CI run named above. Each names its
source under the plot.

### Transfer

![Vdiff against Iin, model and transistors](transfer.png)

Both curves are for the channel bench's die at tt: a 0.4 uA geometric sensor
offset, trimmed by the search to code_n 50. The line is the model's long field
sweep and the points are the transfer bench on transistors with code_n held at
50 (benches/transfer.sp, core extracted). The output clips where the buffer
that loses current is cut off. The trim takes the offset from the starved
drain, so the linear range is centred, and the model's runs from -1.49 to
+1.48 uA at tt, 2 s + |Ios| as above (model document, long field sweep).

### Transimpedance against frequency

![Transimpedance against frequency at three corners](transimpedance.png)

The ac bench at tt, ss_cold and ff_hot, zero codes, core extracted. The
output pole of the 200 kOhm loads and about 1.2 pF sets the bandwidth.

### Input noise

![Input-referred current noise density](noise.png)

The noise bench at the three corners, referred to Iin. The sensor halves'
flicker noise dominates below 1 kHz. The bench holds Icaln at code 112 with a
0.9 uA sensor offset, as a trimmed channel always has one DAC on. The
comparator is clocked and ngspice has no periodic noise analysis, so the
comparator's own noise is only an estimate from .noise of its preamplifier
(0.07 to 0.12 mV rms at its input, comp bench), and it does not enter this
figure.

### Trim coverage

![Trimmed offset of 10,000 model dies](coverage.png)

The model's trim coverage at each corner: 10,000 dies whose mismatch comes
from seeded instance runs of the blocks at that corner, each trimmed by the
search with the comparator's offset and a noisy decision. All of them end
within 30 nA, with a trimmed sigma of 4.4 to 5.3 nA and a worst die of 12.5 nA
(model document, trim coverage). This coverage is for mismatch alone. The
model leaves out the kick of a code change on the DAC gate line, and its dies
carry no sensor offset, so none has its null near a major transition of a
DAC. Its worst die therefore does not bound a die whose sensor offset, which
may lie anywhere inside the calibration range, puts the null near such a
transition.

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
   within 13.5 us of the start of a 10 us supply ramp at every corner
   (start-up bench). The benches release rst_n at 12 us.
2. Raise start for at least one clock period, changing it 1 ns to 1 us after
   a rising clock edge that comes after the one rst_n was released after, so
   that a falling edge after the release sees start low. The logic sees it
   high at the next falling edge, clears both codes and lowers done.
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

Codes change 5 us before each decision. A code change kicks the DAC gate
line, which has not recovered by the decision, so a trial near a major
transition can be decided wrongly and the search can end a step below the
null. The flow's timing
constraints ask the controller for rst_n and start between 1 ns and 1 us
after a rising edge, and give the codes and done 2 us before the next rising
edge (search logic flow document).

![The search and two input steps at tt](search.png)

The channel bench at tt on transistors (core extracted) with a 0.4 uA sensor
offset: reset released at 12 us, start at 22 us, the first code change at
40 us, done near 110 us, then Iin steps of +0.5 uA and -0.5 uA. The search
ends on code_n 50, and the steps read about 198 kOhm.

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
degenerated PMOS-input error amplifier with 2.6 pF of MIM drive the sinks' gates.
Each DAC sinks 8 nA units from a drain, Icalp from d1 and Icaln from d2, so
after a trim both buffers carry the share plus half the sensor offset. A
continuous-time preamplifier (gain 7 to 10) feeds a StrongARM latch with an SR
latch, which reads the outputs once a clock period.

## Noise contributors

The channel's input-referred noise from 1 Hz to 1 kHz is given in the
performance table. The noise bench prints each part's share of the power, and
at tt in the CI run of commit 7ee2aca (Icaln at code 112 with a 0.9 uA sensor
offset, core extracted) the split of the 1.097 nA is:

| part | nA rms | share of the power |
|---|---|---|
| sensor half 1 | 0.724 | 43.6% |
| sensor half 2 | 0.724 | 43.6% |
| cromag_core (mirrors, cancellation sources, buffers, boosters) | 0.276 | 6.3% |
| cromag_bias, of which the DAC reference's feed is 0.20 | 0.244 | 4.9% |
| cromag_load | 0.088 | 0.6% |
| the bench's ibias mirror | 0.102 | 0.8% |
| everything else, the DAC units included | | 0.03% |

The sensor halves dominate. The DAC reference's feed (its two PMOS units and
the NMOS feed unit) is the largest part that the trim adds, because the 20k on
the DAC gate line does not filter the 1 Hz to 1 kHz band. At zero codes the
model's block noise gives 1.064 nA at tt (model document).

## Search logic implementation

The search is 25 registers. After the stock OpenROAD flow for ihp-sg13g2 it
is 180 cells on a 124 um square die (search logic flow document, from
`signoff sim` of the flow bench on commit d6aa0e8). OpenSTA times it at the
slow Liberty (1.08 V, 125 C) and the fast one (1.32 V, -40 C) with a 5%
derate. The figures below are from that flow bench run, and the flow bench of
the CI run named under Performance gave the same five:

| figure | limit | value |
|---|---|---|
| violations left after detailed routing | 0 | 0 |
| worst setup slack, slow | at least 0 ns | 2999.0 ns |
| worst hold slack, slow | at least 0 ns | 0.381 ns |
| worst setup slack, fast | at least 0 ns | 2999.5 ns |
| worst hold slack, fast | at least 0 ns | 0.101 ns |

The setup slack is large because the codes have microseconds to reach the
DACs. The worst hold path is the code_n[6] register into itself at the fast
corner.

## Corner crossings

The sign-off corners move process, supply, temperature and the passives
together, so each block's shortest bench was also run once at the crossings
that the specification's ranges allow (`make -j4 crossings` on commit 759c7bd,
core extracted, crossings document). In that run the common mode, the
calibration range, the start-up and the booster loop held their limits at
every crossing. The common-mode loop's phase margin was run at the crossings
later, by itself, on commit 966ea82 (`make build/crossings/cmloop.txt`, core
extracted), and
held 55 deg at every crossing:

| crossing | vcm_error (mV) | cal. range (uA) | start-up (us) | booster PM (deg) | sensor margin (mV) | CM loop PM (deg) |
|---|---|---|---|---|---|---|
| limit or bound | at most 30 | at least 0.9 | at most 50 | at least 55 | at least 50 | at least 55 |
| ss, 1.08 V, 85 C | 6.30 | 1.045 | 12.8 | 64.8 | 54.1 | 74.2 |
| ff, 1.32 V, -20 C | 2.23 | 1.050 | 10.5 | 59.9 | 50.5 | 60.5 |
| ff, 1.08 V, 85 C, res wcs | 16.21 | 1.085 | 12.2 | 64.1 | **49.6** | 73.8 |
| sf, 1.2 V, 27 C | 1.89 | 1.046 | 11.5 | 62.2 | 55.1 | 67.5 |
| fs, 1.2 V, 27 C | 1.54 | 1.046 | 11.4 | 62.1 | 51.9 | 67.3 |
| ss, 1.08 V, -20 C, res bcs | 2.46 | 1.026 | 11.3 | 62.0 | 51.6 | 68.4 |
| ff, 1.32 V, 85 C, res wcs | 1.67 | 1.098 | 11.8 | 63.1 | 57.7 | 67.6 |

The common-mode error, the sensor margin and the CM loop's phase margin are
the worst over bias_scale 0.8, 1.0 and 1.2. The run of 759c7bd had the first
cut's DACs at the outputs and the comparator without its preamplifier, and its
benches have not been run at the crossings again since. One crossing case
of the new trim was run by itself: at ff, 1.08 V, 85 C, res wcs and
bias_scale 1.2, with Icaln at code 112 and a 1.08 uA sensor offset, the output common mode sat 24.9 mV low (`signoff sim` of the cm bench
on crossings/cromag_crossings.toml with the DACs of 1u x 64u, before the units
became 2u x 32u), inside the 30 mV.

## Not simulated or not met

- The sensor halves at ff, 1.08 V, 85 C keep 49.6 to 49.8 mV past their
  saturation edge, up to 0.4 mV short of the project's own 50 mV bound (corner
  crossings). The attempts are in the design-failure note on the input
  stack's headroom.
- Common-mode rejection at 1 kHz, a stretch row, is missed: 45.4 dB
  worst over 10 samples against 60 dB (design-failure note on common-mode
  rejection).
- The buffer margin during the search, a row of the project's own, is missed
  at ff_hot: a code change of a DAC on the drains takes one buffer 24.2 mV
  into triode for a few hundred ns, because the buffers keep only about
  25 mV past their edge at 0.75 V there. The search still trims and the
  steps read 180 kOhm. The input stack's room at fast and hot comes next
  (design-failure note on the DAC's drain transients).
- Each drain carries 0.25 pF of DAC unit drains, over the plan's 0.1 pF. The
  booster loop keeps 58.8 deg or more.
- A code change also kicks the DAC gate line, and the trial current has not
  recovered at the decision 5 us later. The channel as built fails here: a
  trial near a major transition can be decided wrongly, and the search can
  end a step below the null. No bench of the project's own has measured a
  trial's current at the decision, so no figure is given (design review
  document, row 39).
- The DAC gate line's 20k does not filter the 1 Hz to 1 kHz band, so the DAC
  reference's feed adds about 0.2 nA of noise with one DAC on.
- Apart from the common-mode loop's phase margin, the corner crossings were
  last run before the DACs moved to the drains and the preamplifier went in.
- Noise is from .noise only. The comparator's noise is an estimate, and no
  bench adds noise to a transient.
- The model's transfer is straight between hard clips, its bandwidth is a
  single pole (3 to 9% below the ac bench), and its mismatch leaves out the
  buffers, boosters, bias cell, common-mode loop, DAC switches, the
  preamplifier's loads and the latch. Its search decides on settled DAC
  currents and leaves out the kick on the DAC gate line (model document).
- The search logic's layout has no DRC or LVS run of its own, and its STA
  uses the flow's single extraction at both Liberty corners (search logic flow
  document).
- The chopping of the sensor bias and the three sensor axes are not built.
