# cromag_core layout: first DRC runs

Magic's snake routine for rppd pops one box more than it pushes, and the
generator calls it twice (once to measure the device), so the generator
stopped with an empty box stack. The routine also leaves out the poly between
the last finger and its end contact. Magic then extracted
the degeneration resistor with one terminal ("device missing 1 terminal"). The
layout script now pushes two spare boxes before a snake and paints the missing
poly itself. This was seen in a scratch Magic run, before any bench.

The first `signoff run signoff/cromag_core.toml --only drc,lvs` on the drawn
core matched in LVS and failed four DRC rules:

| rule | places | cause | fix |
|---|---|---|---|
| EXTB.b | 1080 | EXTBlock grown 0.18 um from each rppd followed the snake's fingers and left 0.12 um notches between them | each resistor's EXTBlock is now its whole box grown by 0.18 um |
| M2.d | 16 | the via stacks from the guard rings' metal 1 to the m3 buses left 0.09 um² islands of Metal2 | the middle metals of a stack are 0.4 um squares |
| TV1.d, TM1.a | 6 each | the TopMetal1 tab to CCOMP's top plate ended at the TopVia1 centre | the tab now runs 0.82 um past the via |

The next run of the same command was clean.
