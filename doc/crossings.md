# Corner crossings

CI judges the channel at tt, ss_cold and ff_hot. Those three corners move
process, supply, temperature and the passives together, so the specification
also asks for one run of each block's shortest bench at the crossings its
ranges allow before the corners count as closed. These are slow at 85 C, fast
at -20 C, fast and hot at 1.08 V, the skewed processes sf and fs, and each
resistor and capacitor corner set against the opposite transistor corner. The
benches are cm, calrange, startup and opmargin, and the crossings are:

| crossing | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -20 C | bcs |
| ff_hot_low | ff | 1.08 V | 85 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |
| ss_res_bcs | ss | 1.08 V | -20 C | bcs |
| ff_res_wcs | ff | 1.32 V | 85 C | wcs |

## How the runs were made

The runs were made on 2026-12-20 at commit aa04640, after a `make all` that
had nothing to rebuild. Each bench was run once at each crossing with

    signoff sim -j 1 crossings/cromag_crossings.toml BENCH --corner CROSSING

and cm also got `--at bias_scale=0.8,1.0,1.2`, because the crossings
configuration has no rows and so no `at` of its own. The four benches ran as
four loops side by side, each going through the seven crossings in turn, so at
most four single-threaded ngspice processes ran at once. `make -j4 crossings`
now runs the same commands in the same way and keeps each run's folder and log
under build/crossings/. Every figure below
comes from the schematic netlists that xschem writes into build/netlist/ (no
layout is drawn yet), which signoff reports as configured netlists. The bench
decks, their includes and scripts, the netlists and the nodeset did not change
while the runs went on.

## Results

Each figure is from the run of its bench at that crossing, on the schematic.
The cm figures are given at bias_scale 0.8 / 1.0 / 1.2. The margins are
vds - vdsat in mV, where a negative margin means a device out of saturation.
opmargin has no locked limit.

| crossing | vcm_error (mV) | share_min (uA) | pos (uA) | neg (uA) | settle (us) | sensor margin | buffer margin | tail margin | tail cascode margin | tail (V) | d1 (V) | out (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | at most 30 | at least 0.1 | at least 0.9 | at least 0.9 | at most 50 | | | | | | | |
| ss_hot | 1.79 / 3.66 / 6.91 | 0.446 / 0.598 / 0.761 | 1.045 | 1.045 | 13.0 | 67.0 | 66.4 | 2.7 | 13.7 | 0.300 | 0.552 | 0.746 |
| ff_cold | 2.09 / 1.33 / 0.51 | 0.447 / 0.561 / 0.680 | 1.063 | 1.063 | 11.0 | 120.3 | 60.0 | 112.0 | 24.0 | 0.345 | 0.599 | 0.751 |
| ff_hot_low | 2.19 / 6.78 / 18.20 | 0.473 / 0.612 / 0.760 | 1.092 | 1.092 | 12.5 | 0.6 | 118.2 | 25.5 | -0.3 | 0.311 | 0.497 | 0.743 |
| sf | 0.53 / 0.66 / 2.00 | 0.438 / 0.565 / 0.700 | 1.045 | 1.045 | 11.7 | 117.3 | 61.8 | 39.0 | 25.6 | 0.307 | 0.579 | 0.749 |
| fs | 0.71 / 0.42 / 1.64 | 0.440 / 0.570 / 0.707 | 1.045 | 1.045 | 11.7 | 80.8 | 118.0 | 28.4 | 16.1 | 0.287 | 0.523 | 0.750 |
| ss_res_bcs | 0.43 / 1.44 / 2.54 | 0.449 / 0.587 / 0.731 | 1.026 | 1.026 | 11.7 | failed | failed | failed | failed | failed | failed | failed |
| ff_res_wcs | 1.62 / 0.22 / 1.38 | 0.453 / 0.580 / 0.715 | 1.108 | 1.108 | 12.1 | 5.6 | 79.1 | 57.4 | 8.8 | 0.352 | 0.543 | 0.750 |

Every figure with a limit meets it. The smallest share is always at
bias_scale 0.8, and the largest common-mode error is 18.2 mV at ff_hot_low
with bias_scale 1.2. At that point both cm transients settle to the same
0.732 V, so it is a static shortfall of the common-mode loop and not a slow
settling.

## Failures and margins near zero

- opmargin at ss_res_bcs gave no figures. ngspice found no operating point.
  Dynamic gmin stepping, true gmin stepping and source stepping all failed,
  and the log shows `Error: Transient op failed, timestep too small`,
  `Error: The operating point could not be simulated successfully` and
  `doAnalyses: OP:  Timestep too small; trouble with node "d1"`. Every node
  not held by a source is nan, so the margins print as -NAN and the node
  voltages as nothing. The likely cause, not confirmed, is the DC convergence
  problem that the design-failure note "Channel operating point at ss_cold"
  describes, whose root cause is still not known. A scratch copy of the same deck with wcs
  passives, which is ss_cold, fails in the same way. opmargin is used by no
  row of the sign-off configuration, so it had not been run at ss_cold before.
  The channel itself has a working state at this crossing, as calrange,
  startup and cm (whose outputs are held by .ic while the operating point is
  found) all ran there. A scratch power-up transient of the same deck at
  ss_res_bcs (supply ramped over 10 us, 60 us in all, schematic) ended with
  margins of 179 mV on the sensor, 93 mV on the buffers, 11.7 mV on the tail
  and 31 mV on the tail cascode, with tail at 0.251 V, d1 at 0.564 V and the
  outputs at 0.749 V. Those are scratch figures and not the bench's own.
- opmargin at ff_hot_low puts the tail cascode 0.26 mV into triode
  (margin -0.26 mV), and the sensor halves have only 0.58 mV of margin. The
  sensor margin at ff_res_wcs (5.6 mV) and the tail margin at ss_hot (2.7 mV)
  are also close to the edge. Whether the 18.2 mV common-mode error at
  ff_hot_low with bias_scale 1.2 comes from the same lack of headroom was not
  checked.

## CPU time

CPU time is user plus system time of each `signoff sim`, in seconds, with
ngspice on one thread. The cm figure covers its three bias_scale runs.

| crossing | cm | calrange | startup | opmargin |
|---|---|---|---|---|
| ss_hot | 219.9 | 16.0 | 52.4 | 10.7 |
| ff_cold | 250.8 | 14.0 | 52.6 | 10.7 |
| ff_hot_low | 178.1 | 14.3 | 59.5 | 7.3 |
| sf | 216.0 | 16.8 | 54.4 | 9.6 |
| fs | 205.9 | 13.6 | 57.2 | 10.1 |
| ss_res_bcs | 250.6 | 14.1 | 54.9 | 157.1 |
| ff_res_wcs | 304.2 | 15.2 | 55.4 | 9.9 |
| total | 1625.5 | 104.1 | 386.4 | 215.3 |

The 28 `signoff sim` runs took 2331 s of CPU time and 27 minutes of wall
time, which the cm loop set. The machine was shared with other simulations,
so wall time is only a rough guide. The two scratch runs (142 s and 15 s)
are not included.
