# Tail cascode and output sinks at ff_hot with the bias 20% low

At ff_hot (1.32 V, 85 C, res bcs) with bias_scale 0.8 the opmargin bench found the tail cascode 4.0 mV and the load's output sinks 10.2 mV inside triode. Every other case of the nine (tt, ss_cold, ff_hot against bias_scale 0.8, 1.0, 1.2) was met.

## Cause

Both come from vcn, which is an NMOS Vgs plus IR drops of bias-scaled currents. It is lowest when hot and fast and when the bias is low: 0.401 V at ff_hot with bias_scale 0.8, against 0.513 V at ss_cold with the same bias.

The output sink needs its cascode's Vgs, its degeneration drop and its own vdsat below vcn. That sum hardly moves over the corners, but its parts move the wrong way for vcn. At ff_hot the sink carries its largest current (2.68 uA, from the high supply, the low load resistance and the smallest buffer share at bias_scale 0.8), so the degeneration drop and the vdsat peak where vcn is lowest. The 24u cascode was sized for a vcn of at least 0.45 V.

| sink at bias_scale 0.8 (mV) | ff_hot | tt | ss_cold |
|---|---|---|---|
| cascode Vgs | 95 | 171 | 239 |
| degeneration drop (50k) | 121 | 90 | 57 |
| sink vdsat | 195 | 152 | 117 |
| sum | 411 | 413 | 413 |
| vcn | 401 | 456 | 513 |

The tail cascode (w=1u l=0.5u, 0.5 uA a unit) runs in weak inversion, so its vdsat scales with kT/q, from 100 mV at ss_cold to 139 mV at ff_hot. Its drain-source voltage is tail - tail_mid. The tail follows vcn_high less a follower Vgs, so that voltage is the RVCNH drop, plus the difference between the tail cascode's and the followers' Vgs, plus about 40 mV by which the sensor halves' Vgs falls short of their replica's. The RVCNH drop scales with bias_scale but not with temperature (39 mV at ff_hot with bias_scale 0.8), so the cascode had 134.7 mV against a vdsat of 138.7 mV there. The mirror unit below it had 42 mV at ff_hot but only 16 mV at ss_cold with bias_scale 0.8. The sum of the two margins is fixed by the tail level (38 to 45 mV), and the split between them had been set for the cold corner.

Lifting the tail is capped by the buffers, which keep only 14 mV at ff_hot with bias_scale 1.2. Raising vcn as a whole would lift the tail with it.

## Attempts

Each attempt was run on scratch copies of the opmargin run decks with edited copies of the bias and load netlists.

| attempt | change | result at ff_hot, bias_scale 0.8 (mV) | notes |
|---|---|---|---|
| 1 | RVCNH 85k to 106k | no operating point on the schematic core with the old 100 ns optran step. On the present deck: tail 4.1, sinks -10.3 | This lifts the tail at every bias, so the buffers keep only 2.6 mV at ff_hot with bias_scale 1.2. |
| 2 | RVCN 138k to 117k and RVCNH 85k to 106k, load cascodes 24u/0.5u | tail 4.2, sinks -19.0 | The shorter cascode's Vgs fell only 3 mV at ff_hot and rose 13 mV at ss_cold, because the threshold rises at short length. |
| 3 | as 2, load cascodes 48u/1u | tail 4.2, sinks 20.2 | Met at all nine cases, but the tail units kept only 6.9 mV at ss_cold with bias_scale 0.8. |
| 4 | RVCN 117k, RVCNH 64k, 8 followers, cascodes 48u/1u | no operating point with a 100 ns optran step. With 25 ns: tail 11.3, sinks 20.8 | |
| 5 | RVCN 117k, RVCNH 85k, 6 followers, cascodes 48u/1u | tail 9.9, sinks 20.5 | kept |

The failed operating points of attempts 1 and 4 came from the bench's old 100 ns optran step (see the note on the operating point by transient). Both converge with the 25 ns step that the opmargin bench now uses. A larger RVCNH fails on the buffer margin, not on the operating point.

## Fix

- RVCN 138k to 117k lowers vcn by about 10 mV at every corner. This moves 10 mV of drain margin from the tail mirror units to the tail cascodes without moving the tail. Every NMOS unit on vcn (reference, feed, tail and the bias replicas) keeps the same drain voltage as the others, so the mirror ratios hold.
- Six followers in place of four (MFOLLOW, a third of the tail cascodes' density) lower the follower Vgs by about n kT/q ln 1.5, which is most when hot. Together with the lower vcn, the tail moves by +5.4 mV at ff_hot with bias_scale 0.8, +2.3 mV at ff_hot with bias_scale 1.2 and -2.0 mV at ss_cold with bias_scale 1.2.
- The load cascodes go from 24u to 48u (l=1u). Their Vgs at ff_hot falls from 95 mV to 54 mV. That covers the 10 mV lower vcn and leaves the sinks 20 mV. The cascodes keep 261 mV or more of their own margin. The degeneration and the sinks are unchanged.

vcn stays shared and no port changed, so the cm, noise and core benches take the cells as they are.

## Runs

Figures come from `signoff sim` on the schematic bias and load with the drawn core's extraction (opmargin with `--at bias_scale=0.8,1.0,1.2`). The opmargin margins (mV, bias_scale 0.8 / 1.0 / 1.2) are:

| corner | sensor | tail | cancellation | buffer | output sink |
|---|---|---|---|---|---|
| tt | 57.8 / 59.3 / 60.8 | 18.9 / 21.9 / 27.0 | 32.9 / 53.2 / 73.4 | 153 / 128 / 101 | 69.2 / 93.5 / 119 |
| ss_cold | 50.8 / 52.5 / 54.0 | 7.2 / 14.4 / 22.3 | 46.4 / 68.4 / 55.2 | 226 / 197 / 168 | 122 / 152 / 182 |
| ff_hot | 67.6 / 68.9 / 70.2 | 9.9 / 16.7 / 23.2 | 21.1 / 39.8 / 58.3 | 55.7 / 36.0 / 12.5 | 20.5 / 38.1 / 59.5 |

The lowest tail margin is now the mirror unit at ss_cold with bias_scale 0.8. The sensor margin there fell from 51.3 to 50.8 mV (a scratch copy of the same deck with the old cells), and the ff_hot buffer margin with bias_scale 1.2 fell from 14.0 to 12.5 mV.

| bench | corner | before | after |
|---|---|---|---|
| noise, input noise 1 Hz to 1 kHz | tt | 1.045 nA rms (scratch copy, old cells) | 1.045 nA rms |
| cm, vcm_error for bias_scale 0.8 / 1.0 / 1.2 | ff_hot | | 2.73 / 1.65 / 0.47 mV |
| cm, smaller buffer share | ff_hot | | 0.442 uA |
| core (cromag_core.toml), 2 samples | ss_cold, ff_hot | | 0.523 to 0.581 uA |

The crossings (ff_hot_low among them) were not rerun.
