# Corner crossings

CI judges the channel at tt, ss_cold and ff_hot. Those three corners move
process, supply, temperature and the passives together, so the specification
also asks for one run of each block's shortest bench at the crossings its
ranges allow before the corners count as closed. These are slow at 85 C, fast
at -20 C, fast and hot at 1.08 V, the skewed processes sf and fs, and each
resistor and capacitor corner set against the opposite transistor corner. The
benches are cm, calrange, startup, opmargin, boostloop and cmloop, and the
crossings are:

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

The runs were made on 2026-12-21 with `make -j4 crossings` on the design of
commit 759c7bd. Each bench ran once at each crossing with

    signoff sim -j 1 crossings/cromag_crossings.toml BENCH --corner CROSSING

and cm and opmargin also got `--at bias_scale=0.8,1.0,1.2`. Four loops ran side
by side, one bench each. The core is simulated from its drawn layout,
extracted with capacitance only, and the other cells from their schematics, as
in CI. Each run's folder and log are kept under build/crossings/. The whole
run took 29 minutes of wall time and 4188 s of CPU time (user and system),
while other simulations shared the machine.

cmloop joined the crossings later and was run by itself on 2026-12-22 with
`make build/crossings/cmloop.txt` on the design of commit 966ea82, whose
common-mode loop has 42u x 42u of MIM on vcmfb. It ran at each crossing with
`--at bias_scale=0.8,1.0,1.2`, core extracted, in 5 minutes of wall time and 303 s of CPU
time. The other benches were not run again on that commit.

## Results

The cm and opmargin figures are given at bias_scale 0.8 / 1.0 / 1.2. The
margins are vds - vdss in mV of bench-side replicas, where a negative margin
means a device out of saturation. The opmargin rows of the sign-off apply at
tt, ss_cold and ff_hot only; here they are read against the same bounds, and a
figure outside its bound is in bold.

| crossing | vcm_error (mV) | share_min (uA) | pos, neg (uA) | settle (us) | booster PM (deg) |
|---|---|---|---|---|---|
| limit | at most 30 | at least 0.1 | at least 0.9 | at most 50 | at least 55 |
| ss_hot | 1.83 / 3.58 / 6.30 | 0.447 / 0.574 / 0.705 | 1.045 | 12.8 | 64.8 |
| ff_cold | 2.23 / 1.46 / 0.64 | 0.410 / 0.520 / 0.634 | 1.050 | 10.5 | 59.9 |
| ff_hot_low | 2.17 / 6.35 / 16.21 | 0.462 / 0.585 / 0.712 | 1.085 | 12.2 | 64.1 |
| sf | 0.55 / 0.60 / 1.89 | 0.422 / 0.538 / 0.658 | 1.046 | 11.5 | 62.2 |
| fs | 0.71 / 0.38 / 1.54 | 0.428 / 0.546 / 0.667 | 1.046 | 11.4 | 62.1 |
| ss_res_bcs | 0.43 / 1.41 / 2.46 | 0.441 / 0.562 / 0.687 | 1.026 | 11.3 | 62.0 |
| ff_res_wcs | 1.67 / 0.32 / 1.20 | 0.436 / 0.551 / 0.670 | 1.098 | 11.8 | 63.1 |

| crossing | sensor | tail | cancellation | buffer | output sink | d1 (V) |
|---|---|---|---|---|---|---|
| bound | at least 50 | at least 0 | at least 0 | at least 0 | at least 0 | |
| ss_hot | 54.5 / 54.3 / 54.1 | 11.8 / 12.7 / 13.7 | 25.5 / 45.7 / 22.4 | 75.7 / 55.0 / 34.4 | 149.0 / 176.5 / 202.9 | 0.544 / 0.562 / 0.579 |
| ff_cold | 50.5 / 50.9 / 51.3 | 24.7 / 28.0 / 31.3 | 23.2 / 40.1 / 57.0 | 206.0 / 192.1 / 178.0 | 20.5 / 35.8 / 51.1 | 0.452 / 0.465 / 0.478 |
| ff_hot_low | **49.8** / **49.7** / **49.6** | 10.2 / 13.5 / 16.7 | 29.3 / 49.9 / 22.7 | 79.7 / 57.6 / 30.5 | 140.9 / 165.7 / 186.8 | 0.539 / 0.556 / 0.573 |
| sf | 55.1 / 55.3 / 55.5 | 28.9 / 29.8 / 30.1 | 24.9 / 43.6 / 62.2 | 141.1 / 123.7 / 106.7 | 84.6 / 105.0 / 124.7 | 0.500 / 0.516 / 0.531 |
| fs | 51.9 / 52.2 / 52.4 | 21.0 / 22.9 / 23.7 | 25.1 / 43.8 / 62.4 | 159.7 / 142.0 / 124.9 | 66.6 / 87.8 / 108.2 | 0.481 / 0.497 / 0.513 |
| ss_res_bcs | 51.6 / 51.8 / 52.0 | 15.3 / 16.3 / 17.3 | 22.2 / 38.7 / 55.1 | 224.6 / 208.0 / 192.1 | 111.6 / 131.7 / 151.2 | 0.431 / 0.447 / 0.461 |
| ff_res_wcs | 57.7 / 57.9 / 58.0 | 17.2 / 20.9 / 24.5 | 30.7 / 51.7 / 72.6 | 53.4 / 34.5 / 15.7 | 46.5 / 68.7 / 90.2 | 0.569 / 0.586 / 0.602 |

In the run of commit 759c7bd the common mode, the share, the calibration
range, the start-up and the booster loops held their limits at every
crossing, and every opmargin bound held except one.

The common-mode loop's phase margin and unity-gain frequency from the cmloop
run of commit 966ea82, at bias_scale 0.8 / 1.0 / 1.2:

| crossing | phase margin (deg) | unity gain (kHz) |
|---|---|---|
| limit | at least 55 | |
| ss_hot | 74.16 / 74.81 / 75.86 | 102.5 / 102.1 / 98.9 |
| ff_cold | 60.46 / 61.00 / 61.53 | 252.8 / 261.2 / 265.4 |
| ff_hot_low | 73.78 / 74.66 / 76.57 | 106.2 / 105.4 / 101.5 |
| sf | 67.45 / 67.75 / 68.23 | 169.1 / 172.9 / 173.8 |
| fs | 67.33 / 67.58 / 68.03 | 169.9 / 173.9 / 175.0 |
| ss_res_bcs | 68.36 / 68.87 / 69.61 | 192.4 / 194.7 / 193.2 |
| ff_res_wcs | 67.61 / 67.76 / 68.09 | 142.2 / 146.2 / 147.7 |

The loop holds 55 deg at every crossing. It is lowest at ff_cold, where fast,
cold transistors at 1.32 V give the error amplifier and the sinks their
highest gain, and signoff/cromag.toml judges that case in CI as the row
cm_phase_margin_cold (ff_hot taken to -20 C).

## Miss

At ff_hot_low (ff, 1.08 V, 85 C) the sensor halves keep 49.6 to 49.8 mV past
their saturation edge, up to 0.4 mV short of 50 mV. More lift above the
sensor replica (RGSH) closes it, but d1 then rises at every corner and the
buffers' margin during the search at ff_hot, a sign-off row with 0.2 mV to
spare, goes below zero. The runs are in the design-failure note on the input
stack's headroom at the corner crossings, and the miss is listed in
signoff/pending under a crossing key.

## Earlier run

The first run, with `make -j4 crossings` at commit 23f8c0b, found the input
stack out of headroom at four crossings (opmargin, mV, bias_scale
0.8 / 1.0 / 1.2):

| crossing | row | margin |
|---|---|---|
| ss_hot | tail | -14.3 / -8.1 / -1.1 |
| ss_hot | cancellation | 35.7 / -12.5 / -88.1 |
| ff_hot_low | cancellation | 40.3 / -29.0 / -105.5 |
| ss_res_bcs | tail | -2.7 at 0.8 |
| ff_res_wcs | buffer | -2.4 at 1.2 |

That run, and the schematic check of the fix that followed, simulated the core
from its schematic, because the crossing configuration did not yet ask for
the extraction. The design-failure note gives the cause, the three attempts
and the fix: less PMOS degeneration (117k in place of 266k), a new vcp split
and a vcn generator that tracks the tail unit's edge.
