# cromag channel model

The model describes the read-out channel with a few equations, and every
parameter in them comes from a block simulation at the corner in question.
The model bench (`model` in signoff/cromag.toml, model/bench.py) runs those
block simulations at the corner that signoff gives it, builds the model from
their results and, in the same run, simulates the whole channel at zero codes
for the transimpedance that the model is compared with. Records that are too
long for CI (trim coverage over many dies, the long field sweep, the offset
drift) run the model on the bench's parameters from make targets.

## Equations

### Buffers and outputs

Side 1 is d1 and its buffer MBUF1, which drives outn. Side 2 is d2 and MBUF2,
which drives outp. At zero input each buffer carries its share, s1 and s2. The
sensor model adds Iin/2 to Id1 and takes Iin/2 from Id2, and each buffer
passes its half of the signal on with its own current gain a1(f) or a2(f), so

    Ibuf1 - Ibuf2 = (s1 - s2) + a(f) Iin,    a = (a1 + a2) / 2

Each output sees its load, the common-mode loop, its DAC and the comparator's
input. We take all of them together as one admittance to differential drive,
Yout(f), and add the buffer's own output admittance ybuf(f). The
transimpedance is

    Rt(f) = a(f) / (Yout(f) + ybuf(f))

and the model bench compares it at 1 kHz. For the bandwidth the model keeps a
single output pole, with Reff = 1 / Re Y at 1 Hz and Ceff = Im Y / (2 pi f) at
100 kHz, so that f3dB = 1 / (2 pi Reff Ceff).

A dead side shows in both equations. With 16 Ibp units in place of 15, d1
gets its whole 10 uA from Ibp, its buffer carries nothing (s1 near 0, a1 near
0) and the tail then holds Id2 as well (a2 near 0), so Rt falls to about
1 kOhm. The model reads both sides from the core block and never assumes
them equal.

### Large signal

A buffer's current cannot go below zero. Let x1 and x2 be the signal currents
at d1 and d2 (Iin/2 and -Iin/2, plus any static errors), so that each buffer
would carry sk + ak xk. The tail holds the sensor's total, so once one buffer
is cut off the other carries the whole sum T and the transfer clips:

    T = s1 + s2 + a1 x1 + a2 x2
    i1 = min(max(s1 + a1 x1, 0), T),    i2 = T - i1
    Vdiff = Reff (i1 - i2 + dIload + Icalp - Icaln)

where dIload is the difference of the two loads' Norton currents at the output
common mode (outp side less outn side). Between the clips the model's transfer
is a straight line, because the gains are taken at the operating point. The
sweep below therefore shows where the channel clips and says nothing of its
curvature.

### DACs and their point of injection

A DAC's current is its leakage plus the weight of each bit that is on,
I(code) = Ileak + sum of bk wk, with each wk from a simulation of that bit
alone. The cells sink Icalp from d1 and Icaln from d2, so the model adds
Icalp to x1 and Icaln to x2, and the buffers carry them to the outputs with
their own gain. The point of injection is set once, by DAC_INJECTION in
model/cromag_model.py ("drains"). With "outputs", the setting of the first
cut, Icalp goes into outp and Icaln into outn instead. Either way Icalp raises
Vdiff. The DAC block holds its output at d1.

### Search and comparator

The comparator flips where Vdiff equals its offset Vos. The model's search is
that of rtl/cromag_search.sv. The first decision, with both codes at zero,
picks the DAC: cmp = 1 means Vdiff > Vos, which code_n corrects. Seven more
decisions set that DAC's bits from the MSB, and a trial bit is cleared when the
decision says that the DAC has gone past the null. The trimmed offset is the
input current at which the comparator flips after the search, found by
bisection, with its sign (as the offset bench gives it). For example, with a
gain of 1, 200 kOhm and 8 nA steps, a +100 nA offset ends at code_n 12 and
flips at -4 nA.

In the records every decision carries Gaussian noise, made of the
comparator's estimate and the channel's input noise from 1 Hz to 1 kHz
referred to the output, drawn afresh for each decision. That is pessimistic
for the flicker part, and the transistor benches have no noise at all in a
transient.

### Offset from mismatch

For each die the model draws:

- the sensor halves' Id1 - Id2, half of which goes to each drain,
- the errors of the 15 Ibp and 15 Ibn units, each sum sqrt(15) times a unit's
  sigma, taken from its own drain,
- each load's Norton current at the output common mode (resistor, sink and
  cascode together),
- each DAC bit's relative error, a unit's relative sigma over sqrt(2^k),
- the comparator's offset about its nominal value, from the preamplifier's
  pair (16u/4u) as diodes at half its tail current.

So x1 = Iin/2 + dIs/2 - dIbp and x2 = -Iin/2 - dIs/2 - dIbn. The buffers,
boosters, bias cell, common-mode loop, DAC switches, the preamplifier's loads,
the comparator's latch and its kick capacitors are left out. The PMOS diode of the cancellation
mirror moves both sides alike, so it changes the shares and not the offset.

### Noise

The core block gives the noise of Ibuf1 - Ibuf2 (sensor halves, core and bias
cell), Score(f), and the output-node block gives the noise of Vdiff with the
buffers as noiseless sources (loads, common-mode loop, DACs at zero codes and
the comparator with its clock low), Sload(f). Referred to the input,

    Sin(f)^2 = Score(f)^2 / |a(f)|^2 + Sload(f)^2 / |Rt(f)|^2

and the model integrates it from 1 Hz to 1 kHz as the noise bench does.

## Parameters and their block simulations

Every block runs at the corner and temperature that signoff gives the bench,
through its $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the core extracted, the
other cells schematic). Decks are in model/decks. A block whose operating
point needs stepping runs twice: once for the operating point, which ngspice
finds by Newton with gmin and source stepping and, where they fail, by the
ac bench's 40 us power-up (optran), and once more from that state as a nodeset
for the small-signal analyses. The bench fails when the two runs disagree.

| parameter | block and deck | how |
|---|---|---|
| s1, s2 | core: core_op.sp | cromag_core and cromag_bias with both DACs on the drains at zero codes, the sensor model and the reference, outputs held at 0.75 V through meters |
| a1(f), a2(f) | core: core_small_signal.sp | 1 A of AC on the field input, each meter's current over 0.5 A |
| ybuf(f) | core: core_small_signal.sp | +1 V and -1 V of AC on the held outputs |
| Score(f) | core: core_small_signal.sp | .noise of the meters' currents through a CCVS on each |
| wk, Ileak | DAC: dac_block.sp | one cromag_caldac on the core block's vbdac, one bit at a time, output held at the core block's d1 |
| Yout(f), Sload(f), output common mode | output nodes: outputs_op.sp, outputs_small_signal.sp | cromag_load, cromag_cmfb and cromag_comp with 1 pF on each output, the buffers as DC sources of s1 and s2, vcn, vbsf and vbea from the core block |
| Vos | comparator: comparator_block.sp | cromag_comp clocked at 100 kHz, each input fed through 200 kOhm with 1 pF, six decisions of a successive approximation of the input (benches/flip.inc) to 0.01 mV |
| comparator noise (estimate) | comparator: comparator_block.sp | .noise of the preamplifier (pair, tail, loads, bleed sources and output caps as in cromag_comp), its output noise from 1 kHz to 10 GHz over its gain |
| mismatch sigmas | instances: generated by bench.py | 200 separate instances of each contributor on copies of its terminal voltages, the kit's mismatch sections, seed 1; only when the bench gets mismatch_instances |
| channel Rt (compared) | channel: channel_op.sp, channel_small_signal.sp | the whole channel at zero codes, clock held low, one AC point at 1 kHz; its shares must be the core block's within 2% |

ngspice has no periodic noise analysis and is silent in a transient, so the
comparator's noise is an estimate from .noise of its input stage, and the
bench prints it as comparator_noise_estimate_uv.

## Model bench

The bench prints these figures at every corner and writes all parameters,
spectra included, to params.json in its run folder. A failed simulation, an
ngspice error or a time step too small, a missing or garbled result file, two
runs of a block that disagree, or a comparator search that ran to its end
makes it exit non-zero without printing a figure.

| figure | meaning |
|---|---|
| transimpedance_kohm | the model's Rt at 1 kHz (row model_transimpedance, at least 140 kOhm at every corner) |
| transimpedance_error_pct | the model against the channel at 1 kHz (row model_agreement, at most 5% at tt) |
| channel_transimpedance_kohm | the whole channel's own figure from the same run |
| bandwidth_khz | single output pole |
| share_d1_ua, share_d2_ua, gain_d1, gain_d2 | s1, s2 and the gains at 1 kHz |
| output_resistance_kohm, output_capacitance_pf | Reff and Ceff |
| dac_unit_na, calibration_range_ua | full-scale current over 127, and one DAC at full code referred to the input |
| comparator_offset_mv, comparator_noise_estimate_uv | Vos and the noise estimate |
| noise_rms_na | input-referred noise from 1 Hz to 1 kHz |
| output_common_mode_v | from the output-node block |

Figures of the model bench in the CI run of commit 329c927 (README), the core
extracted. The ac, calrange and noise figures in brackets are those of the same
run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transimpedance, model (kOhm) | 198.12 | 216.91 | 179.68 |
| transimpedance, channel in the same run (kOhm) | 198.12 (ac 198.1) | 216.91 (216.9) | 179.69 (179.7) |
| error (%) | 0.00009 | 0.0001 | 0.0005 |
| bandwidth, model (kHz) | 541.6 (ac 561.9) | 459.4 (463.1) | 644.6 (699.9) |
| shares s1, s2 (uA) | 0.5416, 0.5416 | 0.5674, 0.5674 | 0.5469, 0.5469 |
| current gains at 1 kHz | 0.9930 | 0.9949 | 0.9905 |
| Reff (kOhm), Ceff (pF) | 199.5, 1.473 | 218.0, 1.589 | 181.4, 1.361 |
| DAC unit (nA) | 7.980 | 7.418 | 8.956 |
| calibration range, model (uA) | 1.014 (calrange 1.017) | 0.942 (0.944) | 1.137 (1.142) |
| comparator offset, nominal (mV) | -0.010 | 0.010 | 0.010 |
| comparator noise, estimate (uV rms) | 105 | 85 | 134 |
| input noise at zero codes, model (nA rms) | 1.064 | 1.134 | 1.006 |

The noise bench runs with Icaln at code 112 and a 0.9 uA sensor offset, and
reads 1.097, 1.164 and 1.044 nA, so one DAC on adds about 0.25 nA in
quadrature at tt. The comparator's offset is found to 0.01 mV, one decision of
its search. Ceff is larger than before the preamplifier, whose input pair adds
about 0.3 pF to each output.

The model and the channel agree to a few parts in a million because the model
is a decomposition of the same linear circuit at the same operating point. The
single pole reads the bandwidth 3 to 9% low, since the buffers' gain rises to
about 1.03 near 1 MHz. The CPU figures are user and system time of the whole
`signoff sim` (extraction included), one ngspice thread, with other runs on the
machine. Of that, ngspice took 40.5, 41.0 and 34.1 s, of which the whole
channel's operating point took 12 to 16 s.

With 16 Ibp units in place of 15, on a scratch copy of the core's schematic
netlist run with `--schematic` on commit 833d8eb, the bench ran to the end at
all three corners:

| figure, 16 Ibp units (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| transimpedance, model (kOhm) | 0.535 | 0.512 | 1.483 |
| transimpedance, channel in the same run (kOhm) | 0.535 | 0.512 | 1.519 |
| share s1 (uA) | 0.0000027 | 0.00000041 | 0.00021 |
| current gains a1, a2 | 0.00005, 0.0053 | 0.00008, 0.0047 | 0.0047, 0.0117 |

The same fault as the planted one, with the 16th unit drawn in the core's
layout as well (tests/faults/ibp_16_units.patch on commit d797ad9, the core
extracted, `signoff sim -j 3 signoff/cromag.toml model --corner
tt,ss_cold,ff_hot`), gave a model transimpedance of 0.697, 0.670 and
1.068 kOhm against the channel's 0.697, 0.670 and 1.082 kOhm.

## Records

Each record runs the model bench first with `--at mismatch_instances=200`, so
that the bench adds the seeded instance run to its blocks, and then the model
(model/records.py) on its params.json. The outputs go to build/model: the
coverage and sweep CSV files (one column trimmed_na in nA, signed, one row a
die; and iin_ua, vdiff_mv), a JSON summary beside each, the bench's log and
run folder. Every figure in this section is from the model, on block
parameters with the core extracted. `make -j4 plots` made the coverage and
sweep records at commit ae7f8f8 (2026-12-21), whose circuits are those of the
CI run above. The drift record was made at commit 6f55d9a, with the first
cut's DACs at the outputs and the comparator without its preamplifier, and
has not been made again.

### Mismatch sigmas

From 200 instances of each contributor, seed 1, kit mismatch sections.

| contributor | tt | ss_cold | ff_hot |
|---|---|---|---|
| sensor Id1 - Id2 (nA) | 92.5 | 105.5 | 81.1 |
| one Ibp or Ibn unit (nA) | 1.54 | 1.56 | 1.54 |
| one load's Norton current (nA) | 6.96 | 5.69 | 7.85 |
| one DAC unit, 2u x 32u on d1 (relative) | 1.4% | 1.7% | 1.2% |
| comparator preamplifier pair (mV) | 0.68 | 0.68 | 0.58 |

The sensor's own mismatch dominates the untrimmed offset, much as its flicker
noise dominates the channel's noise. The comparator's figure is the pair's
alone; its loads and the latch behind the gain add about 0.1 mV more over the
comp bench's 100 samples (0.74 to 0.87 mV, datasheet).

### Trim coverage

`make coverage`: 10,000 model dies at each corner, seed 1.

| figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| dies trimmed to 30 nA or less | 100.00% | 100.00% | 100.00% |
| trimmed offset, mean (nA) | 0.07 | 0.02 | 0.09 |
| trimmed offset, sigma (nA) | 4.71 | 4.39 | 5.28 |
| trimmed offset, 99.9% of dies within (nA) | 10.5 | 10.1 | 11.6 |
| trimmed offset, worst die (nA) | 12.1 | 11.1 | 12.5 |
| untrimmed offset, sigma (nA) | 93.3 | 106.0 | 82.3 |
| untrimmed offset, worst die (nA) | 373 | 424 | 329 |
| largest code_p, code_n | 46, 46 | 56, 57 | 36, 36 |
| decision noise at the outputs (uV rms) | 235 | 260 | 225 |

The trimmed offset spreads over about one DAC step on either side of zero, as
a successive approximation leaves it, and no die needs more than 57 of the 127
codes. The coverage is for mismatch alone. The dies carry no sensor offset and
the model leaves out the DAC gate line's kick, so no die has its null near a
major transition, and the worst die does not bound a die whose sensor offset
puts its null there. The offset bench's worst untrimmed offset of 10 transistor samples
(128, 138 and 119 nA) lies near 1.3 to 1.4 model sigma.

### Long field sweep

`make sweep`: Vdiff against Iin from -2 to +2 uA in 5 nA steps, with the codes
that the search finds for a die with the channel bench's 0.4 uA sensor offset
and no mismatch.

| figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| codes after the search (code_p, code_n) | 0, 50 | 0, 53 | 0, 44 |
| slope (kOhm) | 198.1 | 216.9 | 179.7 |
| linear from (uA) | -1.485 | -1.535 | -1.495 |
| linear to (uA) | +1.480 | +1.520 | +1.485 |
| Vdiff clipped below, above (mV) | -295.2, +295.2 | -332.7, +332.7 | -269.3, +269.3 |
| linear range without a sensor offset (uA) | +-1.085 | +-1.135 | +-1.095 |

The linear range ends where the slope leaves 1% of its value at the null. The
trim takes the sensor offset from the starved drain, so after it both buffers
carry the share plus half the offset, and the range is centred and wider than
without an offset: 2 s + |Ios|, 1.08 + 0.40 uA at tt. The first cut's trim at
the outputs left the offset in the shares, and its range ran from -1.49 to
+0.69 uA at tt. The channel bench of the CI run ended its search on
transistors on code_n 50, 53 and 44 at tt, ss_cold and ff_hot, the model's
codes.

### Offset drift

`make model-drift`: the bench at tt with `--at temp=0,27,70`, a trim at 27 C
and the flip at 0 C and 70 C with the same codes, 10,000 model dies, seed 1.
The same seed gives the same device draws at every temperature, so each
contributor of a die follows its own instances (slope and residual against
27 C).

| figure (model) | 0 C | 70 C |
|---|---|---|
| offset after the 27 C trim, sigma (nA) | 12.2 | 9.5 |
| offset after the 27 C trim, worst die (nA) | 41.8 | 45.0 |
| change from 27 C, sigma (nA) | 8.4 | 11.9 |
| sensor mismatch against 27 C | 1.087 | 0.885 |
| DAC unit mismatch against 27 C | 1.083 | 0.889 |

99.92% of the dies stay within 40 nA at 0, 27 and 70 C, and the worst die
reaches 45.0 nA at 70 C. The sensor's current mismatch scales with its gm/Id,
which falls as the temperature rises, while the DAC step follows the reference,
so a large trim leaves a residue that grows with the code. The drift bench's
worst of 5 transistor samples was 11.2 nA.

## What the model leaves out

- The gains are taken at the operating point, so the transfer is straight up
  to a hard clip, and the sweep's nonlinearity is zero by construction.
- The bandwidth is a single output pole.
- Mismatch covers the contributors listed above and nothing else.
- A code change kicks the DAC gate line on the transistors, and the trial
  current has not recovered at the decision. The model's search decides on
  settled DAC currents, so it leaves out a wrong decision near a major
  transition and the search ending a step below the null.
- The comparator's noise is an estimate, and the records draw it and the
  channel's noise afresh for every decision.
- The records run at tt, ss_cold and ff_hot only, and the drift at tt only.
