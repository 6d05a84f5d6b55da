# cromag_comp: preamplifier gain lost at 0.85 V in, fast and hot

The preamplifier's first loads were plain 480k rppd resistors, which carried
the pair's whole 0.7 uA a side. At the three corners' own supplies the gain
held (7.3, 8.6 and 6.0 at tt, ss_cold and ff_hot), but a sweep of the input
common mode at 1.08 V found it falling to 4.4 at 0.80 V in and 2.2 at 0.85 V
in at ff_hot (6.3 at tt). In weak inversion the pair's gate-source voltage is
only 0.16 V there, so its source sat at 0.69 V, while the 0.33 V drop across
the load put its drain at 0.75 V, 64 mV above the source and in triode. The
gain of a weak-inversion pair is about the load's drop over n kT/q, so a
smaller resistor cannot help: a gain of 5 at 85 C needs about 0.25 V of drop
whatever the current.

We added a PMOS on each output, half a vbea unit (w=1u l=8u, about 0.3 uA),
which supplies part of the pair's current, so the load carries only the rest
and can be larger for the same drop. With 600k loads the gain at 1.08 V is
8.4 to 8.5 at tt, 10.3 to 10.5 at ss_cold and 6.2 to 6.7 at ff_hot over
0.65 to 0.85 V in, and 7.05 to 10.5 at the corners' own supplies. By hand, the
bleed devices' mismatch adds about 0.15 mV at the input. Their current does
not track the pair's tail exactly (one comes from vbea, the other from vbn),
but they supply 0.31 uA of 0.69 to 0.75 uA a side at tt, ss_cold and ff_hot,
at 1.08 V and at 1.32 V, so the load current stays positive. The comparator
gained a port (vbea) for them.

Figures: the comp bench at tt, ss_cold and ff_hot with --at vdd=1.08 and
--at input_cm=0.65,0.75,0.85, nominal die; the bleed currents from a scratch copy
of its deck with meters in series with the bleed devices.
