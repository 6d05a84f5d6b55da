# cromag_comp: the latch's kick through the preamplifier

The first preamplifier had a 32u/2u NMOS pair with its 480k rppd loads and no
capacitance of its own on the outputs, and we took the kick neutralisation
out, since the latch no longer sat on the channel outputs. The comp bench then
read 2.97 mV of kick on each input at tt, three times the 1 mV budget. The
latch still kicks its own inputs, now the preamplifier's outputs: they fell
96 mV as the latch tail turned on and rose 165 mV when the latch
precharged. With only about 50 fF on those nodes, the pair's gate-drain
overlap (about 18 fF from a 32u wide device) carried 1.8% of that swing back
onto the 1 pF inputs. Both inputs moved together, so the kick was common mode,
but the budget holds each output.

We halved the overlap with a 16u/4u pair of the same 64 um2 (1.9 mV), put the
two 10 fF neutralisation MIMs and their slow inverter back on the latch's
inputs (0.64 mV at tt, 0.96 mV at ff_hot), and added 25 fF of MIM on each
preamplifier output. The comp bench now reads 0.48, 0.57 and 0.73 mV at tt,
ss_cold and ff_hot. The pair's lower W/L costs 6% of gain (7.35 against 7.86
at tt), and the caps slow the settling after a 50 mV step from 0.22 to 0.38 us.
A 100 fF cap without the neutralisation gave 0.78 to 1.13 mV and 0.6 us.
With the bleed sources and 600k loads that came later (note on the
preamplifier's headroom) the kick is 0.33, 0.41 and 0.69 mV.

The bench met a trap of its own on the way. Its operating point can leave the
NAND SR latch of the idle instance in the middle, and the crowbar current
(14.7 uA at tt, 48 uA at ff_hot) then read as the preamplifier's. A .nodeset
on cmp and cmp_b did not move it, so the idle instance has its cmp tied low,
and the current reads 1.44 uA at tt.

Figures: the comp bench, nominal die, with the variants swapped into the
comparator's netlist in a scratch copy of its run folder.
