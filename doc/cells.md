# cromag cells and their bias interfaces

The channel is built from six analog leaf cells, netlisted from xschem into
build/netlist/, and the hand-written top cells/cromag.spice. The search logic
runs beside them in the benches.

## Ports

| cell | ports, in subcircuit order |
|---|---|
| cromag_core | vdd vss ibias vbn vcn vcp vbcg vbs tail d1 d2 sense1 sense2 outp outn |
| cromag_bias | vdd vss vbn vcn vcp vbcg vbs vgsen vbdac vbsf vbea |
| cromag_load | vdd vss vcn outp outn vcmfb |
| cromag_cmfb | vdd vss outp outn vcm vbsf vbea vcmfb |
| cromag_caldac | vdd vss vbdac code6 code5 code4 code3 code2 code1 code0 iout |
| cromag_comp | vdd vss clk inp inn cmp vbn vbea |
| cromag_channel | the top's ports, then vcmfb_drive vcmfb_load sense1 sense2 outp_core outn_core |
| cromag (top) | vdd vss ibias vcm vgsen tail d1 d2 outp outn clk cmp code_p6..code_p0 code_n6..code_n0 |
| magfet (bench model) | d1 d2 gate src fin vss, parameter offset (geometric Id1 - Id2, default 0) |

Polarity: the buffer on d1 drives outn and the buffer on d2 drives outp, so
Vdiff = V(outp) - V(outn) = +Rt (Id1 - Id2). The Icalp DAC sinks from d1 and
the Icaln DAC from d2, so a code on Icalp makes the buffer on d1 carry more,
outn falls and Vdiff rises. The comparator has inp on outp and inn on outn,
and cmp is 1 when outp was above outn at the last rising clock edge.

## Bias conventions

Every bias current is a multiple of the reference unit, 0.625 uA, which is
ibias (2.5 uA) divided over the four units of the core's NMOS reference diode
(gate vbn, cascode gate vcn). A cell that takes a bias voltage from
cromag_bias mirrors it with the device geometry below and scales the current
by width or by parallel units.

| net | made by | reference device in cromag_bias | current |
|---|---|---|---|
| vbn | cromag_core | 4 NMOS reference units, diode-connected, cascoded by vcn; also the gate of the comparator's preamplifier tail (two units, no cascode) | 2.5 uA (ibias) |
| vcn | cromag_bias | NMOS cascode gate for the core's and the load's sinks: eight cascode units in series, diode-connected, on a mirror unit held in triode by 0.8 of a unit current; 0.50 V or more at ss_cold and 0.65 V or less at ff_hot | 0.5 uA at tt |
| vcp | cromag_bias | PMOS cascode gate for Ibp, Ibn and the PMOS diode: a degenerated PMOS unit in diode connection, less the drop across 192k of rppd | 0.625 uA |
| vbcg | cromag_bias | booster load bias: two diode-connected sg13_lv_pmos w=1u l=4u in parallel, sources at vdd | 0.625 uA, so 0.3125 uA a booster |
| vgsen | cromag_bias | sensor replica: tail target plus the sensor's gate-source voltage | |
| vbsf | cromag_bias | diode-connected sg13_lv_nmos w=1u l=4u, source at vss | 0.625 uA |
| vbea | cromag_bias | diode-connected sg13_lv_pmos w=1u l=4u, source at vdd; also the gate of the comparator's preamplifier bleed sources (w=1u l=8u) | 0.625 uA |
| vbdac | cromag_bias | 32 DAC units (sg13_lv_nmos w=2u l=32u) with their source switch, drain held near d1 by a follower, then 20k of rppd to both DACs | 0.25 uA, so 7.81 nA a unit |

The input stack runs from vdd through 117k of rppd (11 segments of 20u by
0.5u, 73 mV at 0.625 uA and tt), the PMOS unit (w=6u l=6u), the PMOS cascode
(w=10u l=1u, gate vcp), d1 or d2, the sensor half, the tail cascode (w=1u
l=0.5u, gate vcn) and the tail unit (w=7u l=7u, gate vbn) to vss. vcn places
the tail unit's drain at the drain of a starved mirror unit plus a few kT/q,
the Vgs of its eight-unit stack less a tail cascode's, so it follows the
unit's vdss over temperature and hardly moves with the bias or the resistor
corner. 12 follower units at a sixth of the tail cascodes' density place the
tail above it, together with the drop across the 42k RVCNH. At 1.08 V every
device of the stack keeps 10 mV or more past its saturation edge from
bias_scale 0.8 to 1.2.

The buffers are regulated cascodes. A booster NMOS on each side senses its
drain through sense1 or sense2 and drives the buffer's gate from a 0.3125 uA
PMOS load gated by vbcg, with 0.15 pF of MIM from its output to vss for the
loop's phase margin. Its source sits on vbs, which cromag_bias holds one
booster Vgs below a replica of the sensor's saturation edge, so the sensor halves
keep 50 to 70 mV past their edge at every corner. Two more vbcg units return
the boosters' current into the tail, so each sensor half still carries 10 uA.

cromag ties sense1 and sense2 to d1 and d2, vcmfb_drive to vcmfb_load, and the
core's outputs to outp and outn. These ties are ports of cromag_channel so that
the cmloop and boostloop benches can break the loops and the other benches can
meter the buffer currents, with nothing added to the product's netlist.

The sensor model has two sg13_lv_nmos halves of w=16u l=4u. At 10 uA each
they run at a gate-source voltage near 0.28 V at tt (gm/Id near 14, from a
scratch DC sweep of one half, schematic), so the
sensor replica in cromag_bias uses the same length and current density.

## Trim DACs

Each cromag_caldac is a 7-bit binary-weighted NMOS current sink of 127
separate units (sg13_lv_nmos w=2u l=32u), 8 nA each at bias_scale 1. cromag
puts the Icalp instance on d1 (code_p) and the Icaln instance on d2 (code_n).
After a trim both buffers carry the share plus half the sensor offset, so
neither side is starved.

Each bit's units share one source node. An NMOS switch (l=0.5u, 0.25 um of
width a unit) pulls it to vss when the bit is on, and a PMOS beside it lifts it
to vdd when the bit is off. An off unit then sees a negative gate-source
voltage towards both ends, so d1 sees only the unit drains and no dump path is
needed. The codes reach the switches through two minimum inverters, as the
search's bridge outputs need buffering.

| bit | units | switch width |
|---|---|---|
| 6 | 64 | 16 um |
| 5 | 32 | 8 um |
| 4 | 16 | 4 um |
| 3 | 8 | 2 um |
| 2 | 4 | 1 um |
| 1 | 2 | 0.5 um |
| 0 | 1 | 0.25 um |

The unit's length is a trade. When a bit switches, about a third of its units'
channel charge goes through the drain within a few ns, and at a fixed current
that charge grows with L squared. At l=64u the MSB trial of the search lifted
d2 by 0.25 V and took its buffer 74 mV into triode. At l=32u a unit gives up
about 1.3 fC in place of 4.3 fC. Shorter units kick even less, but their DNL
spreads faster than their area shrinks, so the unit keeps 64 um2 with twice the
width (design-failure note on drain transients). Slower switch edges do not
help, because the units take their charge while the switch gate crosses only
about 0.1 V.

The reference in cromag_bias is 32 units of the same size with a switch of
8 um that is always on. One core mirror unit (vbn) feeds a PMOS diode of
five units, two more PMOS units give the reference 0.25 uA, and an NMOS
follower from the reference's drain (dacref) to its gate (vbdac_ref) closes
the loop. The follower holds dacref one Vgs above vbdac, because a plain diode
at 8 nA would sit at only 0.1 to 0.2 V while the units' drains sit near 0.5 V.
It does not track d1 exactly. dacref is about 0.18 V above d1 at ss_cold and
0.23 V below it at ff_hot, and a 32u unit's current follows its drain, so the
step runs low at ss_cold and high at ff_hot. 32 reference units in place of
31 centre it between the two. The follower runs at 2.5 uA so that its pole,
with both DACs' gates on it, stays above the loop's crossover, and 4 pF of MIM
on dacref is the dominant pole. vbdac_ref reaches the DAC gates through 20k of
rppd (RDACFILTER).

The figures below are from `signoff sim` of the dac and calrange benches at
commit 8eb5a58 (schematic DAC, core extracted for calrange). The CI run of
commit 329c927 gave the same step and DNL figures.

| figure (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit step, dac bench, mean of 10 samples | 8.01 nA | 7.45 nA | 8.96 nA |
| mean step from calrange, against 8 nA | +0.1% | -7.1% | +12.4% |
| current at code 0, dac bench, largest of 10 samples | 0.007 nA | 0.0002 nA | 0.18 nA |
| most negative DNL at a major transition, 10 samples | -0.33 LSB | -0.39 LSB | -0.29 LSB |
| DNL sigma from code 63 to 64, 10 samples | 0.22 LSB | 0.26 LSB | 0.18 LSB |

Over 100 mismatch samples (make dac-dnl at commit 8580614) the DNL sigma from code 63 to 64 is
0.16, 0.19 and 0.13 LSB at tt, ss_cold and ff_hot, and no sample falls below
-0.39 LSB at any major transition. The 1u x 64u units had 0.13, 0.15 and
0.11 LSB.

Each drain sees 0.25 pF from one DAC at tt, code 0 (unit drains with the
kit's unshared junctions, and 10 fF of wiring). That is twice the 0.13 pF of
the 1u x 64u units and over the 0.1 pF budget of the architecture (section on
the trim at the drains). The boostloop bench includes it, and the booster loop
keeps 58.8 to 59.4 deg at zero codes and 66.5 to 68.1 deg at the null of a
0.9 uA offset (CI run of commit 329c927, core extracted).

## Output sinks

The load's sinks (w=4.5u l=11.5u, 30k of degeneration, cascoded by vcn) have
half the W/L of the first cut. The error amplifier's NMOS mirror is about 1/7
of a sink (w=1u l=18u), so vcmfb centres on its diode, and it has only 20k of
degeneration, because its drop with the whole tail in it sets the floor of
vcmfb. After a trim at the drains the buffers take up to 1.29 uA while the
loads give 1.48 uA at 1.08 V with res wcs, so at ff, 1.08 V, 85 C a sink must
turn down to about 0.2 uA. At 1.32 V and bias_scale 0.8 with zero codes the
same sink must still carry about 2.4 uA. The cm bench put the output common
mode 24.9 mV low in the first case (against the 30 mV row; `signoff sim` on
crossings/cromag_crossings.toml with the 1u x 64u DAC units, core extracted),
and in the CI run of commit 329c927 it reads 3.9 mV high in the second
(ff_hot, bias_scale 0.8).

## Common-mode loop

The error amplifier's output, vcmfb, carries 42u x 42u of MIM (2.65 pF at
typical, the kit's model in an ac run of the capacitor alone) to vss, which sets the loop's dominant pole. The pair runs near weak
inversion at 0.25 uA a side, so its transconductance, and with it the loop's
unity-gain frequency, rise as the transistors get fast and cold, while the
second pole at the outputs (the 200 kOhm loads with 1 pF and the comparator)
stays put. The capacitor is sized for fast transistors at 1.32 V and -20 C
with the bcs passives. The CI run of commit 7ee2aca gave these, core
extracted:

| cmloop | tt | ss_cold | ff_hot | ff_hot at -20 C, bias_scale 0.8 / 1.0 / 1.2 |
|---|---|---|---|---|
| phase margin (deg) | 67.66 | 70.06 | 66.94 | 60.46 / 61.00 / 61.53 |
| unity gain (kHz) | 173.4 | 142.3 | 192.3 | 252.8 / 261.2 / 265.4 |

With an ideal 1 pF in place of each output's MIM the worst case, bias_scale
0.8 at -20 C, read 59.3 deg (scratch copies of the bench's run decks, core
extracted, not kept), because the MIM at bcs is below 1 pF. The loop's margin at every
crossing is in the crossings document.

## Comparator

cromag_comp is a continuous-time preamplifier in front of a StrongARM latch,
which is followed by a NAND SR latch. The latch decides on the rising edge of
clk and precharges while clk is low. The preamplifier runs all the time, so
the search sees its offset and noise, with the latch's own 4.2 mV divided by
its gain.

The preamplifier is an NMOS pair (w=16u l=4u each, 64 um2, 0.49 mV of Vt
sigma a device) with 600k rppd loads and a tail of two core mirror units
(w=7u l=7u) on vbn, about 1.4 uA in all. The pair runs in weak inversion, so
its gain is close to the load's drop over n kT/q and falls as the chip gets
hot. A PMOS of half a vbea unit (w=1u l=8u) on each output supplies about
0.3 uA of each side's 0.7 uA, which keeps the drop across the load near
0.25 V while the load sets the gain. Without it, the drop needed for a gain
of 5 left the pair's drain below its source plus its saturation voltage at
0.85 V in, fast and hot at 1.08 V (design-failure note on the preamplifier's
headroom). The tail has no cascode, so the pair also keeps its room at
0.65 V in.

The outputs (prep, pren) drive the latch pair and carry 25 fF of MIM each.
The kick neutralisation of the first cut (two 10 fF MIMs driven by a slow
inverter on clk) now works on these nodes, because the latch's kick reaches
the channel outputs only through the preamplifier pair's gate-drain overlap.
The pair's gates add about 0.3 pF to each channel output, so the ac bench's
bandwidth falls from 675, 557 and 842 kHz to 548, 455 and 673 kHz at tt,
ss_cold and ff_hot (nominal die), still well above 200 kHz.

The figures below are from the comp bench on the nominal die (schematic), in
the CI run of commit 329c927, except the row at 1.08 V, which comes from
`signoff sim` of the same bench at 1.08 V at commit b808ce0.

| figure (comp bench, nominal die) | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| gain at 1 kHz, smallest over 0.65 to 0.85 V in | 8.69 | 10.30 | 7.05 | 5 or more |
| the same at 1.08 V | 8.41 | 10.30 | 6.18 | 5 or more |
| settling to 0.1 mV at the input after a 50 mV step | 0.46 us | 0.29 us | 0.41 us | 1 us or less |
| supply current, latch idle | 1.44 uA | 1.38 uA | 1.54 uA | 2 uA or less |
| noise, 1 kHz to 1 GHz at the output over the gain | 0.091 mV | 0.074 mV | 0.115 mV | 0.3 mV rms or less |
| kick on either input, 200 kOhm and 1 pF from 0.75 V | 0.32 mV | 0.42 mV | 0.69 mV | 1 mV or less |

The comp bench finds the input-referred offset by a successive approximation
of the differential input, eight decisions from 2.56 mV down to 0.02 mV, so
each offset is within 0.02 mV. `make comp-offset` runs it over 100 mismatch
samples at each of the three corners and writes the mean and sigma to
build/comp/offset.txt. The budget is 1.2 mV sigma for the preamplifier and
latch together. The last record, at commit fa8cadd, gave:

| corner | samples | mean | sigma | largest | largest kick |
|---|---|---|---|---|---|
| tt | 99 (sample 91 stopped) | -0.077 mV | 0.784 mV | 2.10 mV | 0.36 mV |
| ss_cold | 100 | -0.058 mV | 0.736 mV | 2.02 mV | 0.43 mV |
| ff_hot | 100 | -0.076 mV | 0.872 mV | 2.18 mV | 0.72 mV |

That record was taken with 4 ns clock edges, before the bench moved to 2 ns
edges (design-failure note on the comp bench's clock edge). Sample 91 alone,
rerun with the 2 ns edges, reads +1.06 mV.
