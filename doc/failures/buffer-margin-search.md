# Buffer margin during the offset search

The channel bench gives the sensor a geometric offset of 0.4 uA and reads the smaller drain-source margin (vds - vdss) of the two buffers from 42 to 140 us. It read 79.6 mV at tt and 146.7 mV at ss_cold but -9.9 mV at ff_hot, on the extracted core. The lowest point was at the rising clock edges before the search (35, 45 and 55 us): buffer 1 sat at -0.7 mV with outn at 0.7155 V, and the comparator pulled both outputs down by 9.5 mV for a few hundred ns at each rising edge and pushed them up by about 8 mV at each falling edge. So about 9 mV of the loss was kick and the rest was static. The static part comes from the bias. At ff_hot the opmargin bench gave the buffers 36.0 mV at bias_scale 1.0, the untrimmed offset takes about 37 mV of that, while the sensor halves had 69 mV against their 50 mV limit. dref, which sets d1 and d2 through the boosters, follows a replica of the sensor's edge that rose about 17 mV faster than the sensor's own edge from ss_cold to ff_hot.

## Attempts

| attempt | change | channel, ff_hot |
|---|---|---|
| 1 | 2.5u x 2.5u cap_cmim from each comparator input to clk_i | -9.6 mV at 50.0 us |
| 2 | as 1, the caps driven by a slow inverter from clk_b (M32, M33) | not run alone |
| 3 | attempt 2 with the dref followers MEF at 4 x 28u/7u and RGSH at 5u | 7.4 mV at 60.0 us |

In attempt 1 the caps cancelled the charge but not its timing. clk_i moves 10 to 20 ns before the pair's drains do, so at each falling edge the outputs dipped 9.6 mV for a few ns before the precharge brought the charge back. With the 4u PMOS and 1.5u NMOS the inverter's edges follow the kick. In a scratch deck with the comparator alone and each input fed through 200 kOhm and 1 pF at 0.787 V and 0.7155 V, the worst dip fell as follows:

| corner | without caps | attempt 2 |
|---|---|---|
| tt | -10.5 mV | -2.7 mV |
| ss_cold | -8.2 mV | -3.4 mV |
| ff_hot | -13.2 mV | -2.7 mV |

Fewer MEF units, at a lower density, cut the rise with temperature, but each halving also drops dref by about 20 mV at ss_cold, and a larger RGSH cannot give that back because its drop grows 20% with bias_scale while the sensor's limit is met at 0.8. A longer follower channel changes the rise with temperature without that penalty. We compared geometries in a scratch deck (MGS, RGSH, the followers and one sensor half at 10 uA, tail replica held by a source). Against the old eight 16u/4u units, the sensor margin changed as follows at bias_scale 0.8:

| followers, RGSH | ss, -20 C | tt, 27 C | ff, 85 C |
|---|---|---|---|
| 2 x 16u/4u, 15u | -32.7 | -38.4 | -45.3 |
| 4 x 32u/8u, 15u | +15.1 | +7.8 | +0.5 |
| 4 x 24u/6u, 15u | +2.4 | -3.0 | -8.8 |
| 4 x 28u/7u, 5u | +1.9 | -3.9 | -9.9 |

The last row is the one kept.

## Runs

Each run below is `signoff sim -j 1` on the extracted core with the changed schematics, opmargin at bias_scale 0.8, 1.0 and 1.2. Before and after, in mV:

| corner | sensor | tail | cancellation | buffer | output sink |
|---|---|---|---|---|---|
| tt, before | 57.8 / 59.3 / 60.8 | 18.9 / 21.9 / 27.0 | 32.9 / 53.2 / 73.4 | 153 / 128 / 101 | 69.2 / 93.5 / 119 |
| tt, after | 53.5 / 53.5 / 53.4 | 18.9 / 21.9 / 27.0 | 32.9 / 53.3 / 73.5 | 157 / 133 / 108 | 69.2 / 93.5 / 119 |
| ss_cold, before | 50.8 / 52.5 / 54.0 | 7.2 / 14.4 / 22.3 | 46.4 / 68.4 / 55.2 | 226 / 197 / 168 | 122 / 152 / 182 |
| ss_cold, after | 52.0 / 52.0 / 51.9 | 7.2 / 14.4 / 22.3 | 46.4 / 68.4 / 57.3 | 225 / 197 / 170 | 122 / 152 / 182 |
| ff_hot, before | 67.6 / 68.9 / 70.2 | 9.9 / 16.7 / 23.2 | 21.1 / 39.8 / 58.3 | 55.7 / 36.0 / 12.5 | 20.5 / 38.1 / 59.5 |
| ff_hot, after | 57.4 / 57.3 / 57.1 | 9.6 / 16.3 / 22.8 | 21.2 / 39.8 / 58.3 | 66.1 / 47.8 / 25.8 | 20.5 / 38.1 / 59.5 |

The channel bench after the change (buffer_margin_mv and step_kohm):

| corner | buffer_margin_mv, before | after | step_kohm | code_n |
|---|---|---|---|---|
| tt | 79.6 | 88.9 | 197.5 | 48 |
| ss_cold | 146.7 | 148.6 | 216.3 | 49 |
| ff_hot | -9.9 | 7.4 | 179.0 | 46 |

The boostloop bench gives booster_phase_margin 61.7, 62.3 and 62.0 deg at tt, ss_cold and ff_hot.

Before the search, buffer 1 now keeps 11.1 mV at ff_hot and the kick takes about 2 mV of it. The lowest point is the 3.8 mV step at 60 us, where the search sets the MSB trial code and the DAC settles. The sensor margin is now nearly flat over the corners, about 52 mV at ss_cold and tt and 57 mV at ff_hot, so there is little left to move from the sensor to the buffers. The other corner crossings (ff_hot_low and the rest) were not rerun.
