# cromag_comp: kick on the channel outputs

With the 16u/2u input pair, every rising clock edge pulled each 1 pF output
down by about 108 mV at tt and 94 mV at ss, -20 C, 1.08 V, and every falling
edge pushed it up by about 170 mV. The pair's channel charge forms when the
tail turns on and leaves again when xa and xb precharge, and all of it comes
through the 200 kOhm loads. During the search the outputs already sit 30 to
50 mV off 0.75 V for the MSB trial, so at ss_cold the dip takes one output
below its buffer's saturation edge at every decision and steps the booster
loop. That is the likeliest cause of the offset runs at ss_cold that stopped
with a time step too small on d1.

We cut the pair to 2u/1u. The kick is now about -11 mV and +10 mV at tt and
-8 mV and +9 mV at ss_cold, and the pair's gate leakage falls by the same
factor of 16. The comparator's offset grows to roughly 3 to 4 mV sigma at the
outputs (15 to 20 nA at the input), which the search trims together with the
channel's own offset, so it costs trim range and nothing else.

The 2u/1u pair still cost the buffers about 9 mV at ff_hot in the channel
bench, where the outputs sit 36 mV apart before the search and the kick is
largest (-13 mV on the lower input in a scratch deck). We now return the charge
through a 2.5u x 2.5u cap_cmim (about 10 fF) from each input to kick_drive, a
slow inverter (M32, M33) on clk_b. Taken from clk_i, the same caps moved the
inputs 10 to 20 ns before the pair's drains did, and the channel bench saw a
9.6 mV spike at each falling edge. The 4u PMOS and 1.5u NMOS set the edges of
kick_drive to follow the tail turning on and the precharge. The worst dip in
the scratch deck, with the inputs at 0.787 V and 0.7155 V, fell from -10.5,
-8.2 and -13.2 mV to -2.7, -3.4 and -2.7 mV at tt, ss_cold and ff_hot. Each
output now rises by up to 8 mV for a few tens of ns after a rising edge, which
the buffers can take. The two caps are equal, so only their mismatch adds to
the comparator's offset. At ff_hot the channel bench's search ended on the same
code (code_n 46) as without the caps.

A side note from the same decks: at reltol 1e-3 the comparator alone decided
0.2 mV inputs of alternating sign wrongly or not at all, while at 1e-5 every
size above resolved them. ngspice's default tolerance is coarser than the
smallest input the search sees. In the whole channel the offset bench still
gave the same codes and flips at 1e-3 as at 1e-4 on the samples compared (see
the note on offset runs that stop at a clock edge), so it keeps 1e-3, but a
bench of the comparator alone needs 1e-4 or finer.

Figures: a scratch deck with the comparator's schematic alone, each input fed from
0.75 V through 200 kOhm with 1 pF, clocked at 100 kHz, at mos_tt 27 C 1.2 V
and mos_ss -20 C 1.08 V, no mismatch.
