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
Vdiff = V(outp) - V(outn) = +Rt (Id1 - Id2). The Icalp DAC sources into outp
and the Icaln DAC into outn. The comparator has inp on outp and inn on outn,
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
| vbdac | cromag_bias | 78 diode-connected sg13_lv_pmos w=0.5u l=4u in parallel, sources at vdd | 0.625 uA, so 8.01 nA a unit |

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

| figure (comp bench, nominal die) | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| gain at 1 kHz, smallest over 0.65 to 0.85 V in | 8.69 | 10.30 | 7.05 | 5 or more |
| the same at 1.08 V | 8.41 | 10.30 | 6.18 | 5 or more |
| settling to 0.1 mV at the input after a 50 mV step | 0.46 us | 0.29 us | 0.41 us | 1 us or less |
| supply current, latch idle | 1.44 uA | 1.38 uA | 1.54 uA | 2 uA or less |
| noise, 1 kHz to 1 GHz at the output over the gain | 0.091 mV | 0.074 mV | 0.115 mV | 0.3 mV rms or less |
| kick on either input, 200 kOhm and 1 pF from 0.75 V | 0.33 mV | 0.41 mV | 0.69 mV | 1 mV or less |

The comp bench finds the input-referred offset by a successive approximation
of the differential input, eight decisions from 2.56 mV down to 0.02 mV, so
each offset is within 0.02 mV. `make comp-offset` runs it over 100 mismatch
samples at each of the three corners and writes the mean and sigma to
build/comp/offset.txt. The budget is 1.2 mV sigma for the preamplifier and
latch together. The last record gave:

| corner | samples | mean | sigma | largest | largest kick |
|---|---|---|---|---|---|
| tt | 99 (sample 91 stopped) | -0.077 mV | 0.784 mV | 2.10 mV | 0.36 mV |
| ss_cold | 100 | -0.058 mV | 0.736 mV | 2.02 mV | 0.43 mV |
| ff_hot | 100 | -0.076 mV | 0.872 mV | 2.18 mV | 0.72 mV |

That record was taken with 4 ns clock edges, before the bench moved to 2 ns
edges (design-failure note on the comp bench's clock edge). Sample 91 alone,
rerun with the 2 ns edges, reads +1.06 mV.
