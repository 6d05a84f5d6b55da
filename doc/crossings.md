# Corner crossings

CI judges the channel at tt, ss_cold and ff_hot. Those three corners move
process, supply, temperature and the passives together, so the specification
also asks for one run of each block's shortest bench at the crossings its
ranges allow before the corners count as closed. These are slow at 85 C, fast
at -20 C, fast and hot at 1.08 V, the skewed processes sf and fs, and each
resistor and capacitor corner set against the opposite transistor corner. The
benches are cm, calrange, startup, opmargin and boostloop, and the crossings are:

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

The runs were made on 2026-12-21 with `make -j4 crossings` at commit 23f8c0b,
in the working tree with the Makefile change that adds boostloop to the
crossing benches and runs opmargin at every bias_scale (committed with this
table). Each bench ran once at each crossing with

    signoff sim -j 1 crossings/cromag_crossings.toml BENCH --corner CROSSING

and cm and opmargin also got `--at bias_scale=0.8,1.0,1.2`. Four loops ran side
by side, one bench each, so at most four single-threaded ngspice processes ran
at once. The core is simulated from its extracted layout, the other cells from
their schematics, as in CI. Each run's folder and log are kept under
build/crossings/. The whole run took 10.5 minutes of wall time and 1892 s of
CPU time (user and system).

## Results

The cm and opmargin figures are given at bias_scale 0.8 / 1.0 / 1.2. The
margins are vds - vdss in mV of bench-side replicas, where a negative margin
means a device out of saturation. The opmargin rows of the sign-off apply at
tt, ss_cold and ff_hot only; here they are read against the same bounds.

| crossing | vcm_error (mV) | share_min (uA) | pos, neg (uA) | settle (us) | booster PM (deg) |
|---|---|---|---|---|---|
| limit | at most 30 | at least 0.1 | at least 0.9 | at most 50 | at least 55 |
| ss_hot | 1.78 / 3.66 / 6.91 | 0.433 / 0.589 / 0.755 | 1.049 | 13.0 | 69.3 |
| ff_cold | 2.09 / 1.34 / 0.52 | 0.443 / 0.556 / 0.673 | 1.061 | 10.9 | 66.4 |
| ff_hot_low | 2.20 / 6.80 / 18.39 | 0.469 / 0.609 / 0.761 | 1.085 | 12.5 | 68.5 |
| sf | 0.52 / 0.66 / 1.99 | 0.435 / 0.560 / 0.694 | 1.046 | 11.7 | 67.9 |
| fs | 0.70 / 0.43 / 1.64 | 0.436 / 0.565 / 0.702 | 1.046 | 11.7 | 67.8 |
| ss_res_bcs | 0.41 / 1.43 / 2.52 | 0.433 / 0.572 / 0.717 | 1.028 | 11.7 | 68.0 |
| ff_res_wcs | 1.61 / 0.22 / 1.36 | 0.453 / 0.578 / 0.711 | 1.098 | 12.1 | 68.4 |

| crossing | sensor | tail | cancellation | buffer | output sink | d1 (V) |
|---|---|---|---|---|---|---|
| bound | at least 50 | at least 0 | at least 0 | at least 0 | at least 0 | |
| ss_hot | 56.3 / 55.8 / 55.2 | **-14.3 / -8.1 / -1.1** | 35.7 / **-12.5 / -88.1** | 102.9 / 73.8 / 43.9 | 121.6 / 157.4 / 193.9 | 0.518 / 0.545 / 0.571 |
| ff_cold | 50.5 / 51.0 / 51.3 | 25.8 / 33.0 / 40.1 | 33.3 / 51.8 / 70.4 | 127.3 / 129.9 / 129.0 | 102.8 / 97.6 / 96.0 | 0.532 / 0.529 / 0.529 |
| ff_hot_low | 51.5 / 51.0 / 50.5 | 8.1 / 13.8 / 20.6 | 40.3 / **-29.0 / -105.5** | 95.0 / 64.1 / 26.0 | 127.4 / 158.8 / 188.0 | 0.525 / 0.551 / 0.577 |
| sf | 56.2 / 56.2 / 56.1 | 27.6 / 28.0 / 31.9 | 34.7 / 55.6 / 76.3 | 143.8 / 122.4 / 98.6 | 83.3 / 104.8 / 129.2 | 0.499 / 0.519 / 0.541 |
| fs | 53.1 / 53.1 / 53.0 | 13.3 / 17.7 / 23.6 | 34.9 / 55.8 / 76.5 | 169.1 / 144.4 / 119.1 | 58.2 / 84.0 / 110.6 | 0.473 / 0.497 / 0.521 |
| ss_res_bcs | 52.7 / 52.7 / 52.6 | **-2.7** / 2.3 / 8.1 | 30.8 / 49.2 / 67.3 | 242.7 / 219.4 / 196.2 | 92.7 / 118.3 / 144.1 | 0.415 / 0.437 / 0.459 |
| ff_res_wcs | 59.0 / 58.9 / 58.7 | 16.8 / 25.0 / 33.0 | 42.4 / 65.9 / 63.8 | 45.8 / 23.6 / **-2.4** | 56.2 / 78.3 / 104.4 | 0.578 / 0.598 / 0.622 |

Every locked limit holds at every crossing: the common mode, the share, the
calibration range, the start-up and the booster loops. Every opmargin run now
finds its operating point, ss_res_bcs included.

## Misses

The input stack's headroom is closed at the low supply when it is hot, and at
the passive corners set against the process:

- At 1.08 V and 85 C (ss_hot, ff_hot_low) the Ibp and Ibn cascodes leave
  saturation once the sensor bias is nominal or above (down to -88 mV at ss_hot
  and -106 mV at ff_hot_low with bias_scale 1.2). d1 rises with the sensor
  bias (0.52 to 0.58 V), while the PMOS stack above it (0.2 V of degeneration,
  unit and cascode) has only vdd less d1 to work in. At ss_hot the tail cascode
  is also out of saturation (-14.3 mV at bias_scale 0.8).
- At ss_res_bcs with the bias 20% low the tail is 2.7 mV into triode.
- At ff_res_wcs with the bias 20% high the buffers are 2.4 mV into triode.

None of these is mended yet. Each is listed in signoff/pending under a
crossing key. The sign-off corners tt, ss_cold and ff_hot meet every opmargin
row (see the README).
