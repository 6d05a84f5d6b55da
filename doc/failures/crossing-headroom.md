# Input stack headroom at the corner crossings

At 1.08 V the input stack has to fit between the rails: vdd less d1 must hold
the PMOS degeneration and the saturation voltages of the Ibp (or Ibn) unit and
its cascode, and the tail node must hold those of the tail unit and its
cascode. The crossings run at commit 23f8c0b found that it did not at four
crossings (opmargin, mV, bias_scale 0.8 / 1.0 / 1.2):

| crossing | row | margin |
|---|---|---|
| ss_hot | tail | -14.3 / -8.1 / -1.1 |
| ss_hot | cancellation | 35.7 / -12.5 / -88.1 |
| ff_hot_low | cancellation | 40.3 / -29.0 / -105.5 |
| ss_res_bcs | tail | -2.7 at 0.8 |
| ff_res_wcs | buffer | -2.4 at 1.2 |

## Cause

We split each row into its devices with echo lines in scratch copies of the
opmargin run decks (schematic core, as in the crossing runs). Every PMOS miss
is the cascode, every tail miss is the tail unit.

The PMOS stack was too tall. At ss_hot with bias_scale 1.2, d1 sits at
0.571 V, which leaves 509 mV below vdd. The degeneration took 221 mV (266k
with the wcs sheet at 85 C and 0.75 uA a unit), the unit's vdss was 183 mV and
the cascode's 135 mV, 539 mV in all. At ff_hot_low it was 549 mV against
503 mV. vcp also split what there was badly: the unit kept 57 to 60 mV while
the cascode was 88 to 105 mV in triode, because the 213k RVCP drop grows with
the bias current faster than the unit's vdss.

The tail unit's drain, tail_mid, is set by vcn alone. vcn was a weakly
starved mirror unit (MVCNB) plus the RVCN drop plus one cascode unit's Vgs.
MVCNP was meant to give MVCNB 0.7 of a unit, but its reference MPREFN has no
cascode and sits at 0.6 to 0.95 V, so it carries 1.24 to 1.29 units and
MVCNB got 0.89 to 0.96. That close to saturation its drain voltage is steep in
the ratio, and the ratio moves with vdd through MPREFN. At ff, 85 C and
bias_scale 0.8, vcn_edge was 95 mV at 1.08 V and 127 mV at 1.32 V, and
tail_mid 150 mV against 188 mV. On top of that the RVCN and RVCNH drops scale
with bias_scale and the resistor corner, so tail_mid rose 20 mV from
bias_scale 0.8 to 1.2 at ss_hot, while the unit's vdss rose only 6.5 mV. The
tail thus sat lowest at 1.08 V with the bias low (ss_hot: tail 0.286 V
against 0.279 V of vdss, unit -14 mV, cascode +21 mV) and highest at 1.32 V
with the bias high, where the buffers need d1 low (ff_res_wcs: tail 0.372 V,
unit +48 mV, cascode +33 mV, buffers -2.4 mV). A plain change of RVCN cannot
serve both ends.

## Attempts

Each attempt was run on scratch netlists with the schematic core, on the
opmargin decks of the baseline runs (ss_hot, ff_hot_low, ss_res_bcs,
ff_res_wcs, tt, ss_cold and ff_hot at the three biases; 11 of those cases for
attempt 1). The worst case of each device group is given in mV.

| attempt | change | tail unit | tail cascode | Ibp unit | Ibp cascode | buffers | sinks |
|---|---|---|---|---|---|---|---|
| 1 | degeneration 25 to 13 rppd segments (core, vcp replica, bench replicas), MVCNP 1.4u to 1.2u, MVCN four units in series | 17.8 | 3.6 | 23.1 | -38.7 | -16.6 | 26.9 |
| 2 | degeneration 11 segments, RVCP 19 to 17 segments, MVCNP 1.2u, MVCN eight units in series, RVCN 117k to 21k, RVCNH 85k to 42k, 12 followers | 20.3 | 10.1 | 14.4 | 8.3 | 2.2 | 31.8 |
| 3 | as 2, without RVCN | 11.8 | 10.3 | 14.3 | 21.0 | 16.4 | 23.1 |

Attempt 1 measured the slopes. The lower MVCNP ratio cut the vdd step of
vcn_edge from 32 to 11 mV, but the four-unit stack lifted the tail by 25 to
30 mV everywhere, which the PMOS cascodes (at 1.08 V) and the buffers (at
ff_res_wcs) could not take. Attempt 2 replaced most of the resistor drops with
Vgs differences, which are a few kT/q whatever the bias and the resistor
corner, and met every case but left the buffers 2.2 mV at ff_res_wcs with
bias_scale 1.2. Attempt 3 drops the last 21k, which lowers the tail most where
the bias is high, and is kept. Its worst cases were ss_hot, bias_scale 0.8
(tail unit), ff_hot_low, 0.8 (tail cascode), ff_hot, 0.8 (Ibp unit and sinks),
ss_hot, 1.2 (Ibp cascode) and ff_res_wcs, 1.2 (buffers).

## Fix

- Degeneration of every PMOS unit (RDIODE, RIBP, RIBN in cromag_core, RVBP in
  cromag_bias, both replicas in the opmargin bench) from 25 to 11 rppd
  segments, 266k to 117k, 73 mV at 0.625 uA and tt. The layout script draws an
  11-finger snake, placed so that its top contact stays under the mirror
  source. This frees about 125 mV for the cascodes at 1.08 V and 85 C with the
  bias high.
- RVCP from 213k to 192k, which moves about 18 mV from the unit to the cascode
  at bias_scale 1.2 and costs the unit about 9 mV at 0.8.
- MVCNP 1.4u to 1.2u, so MVCNB carries about 0.8 of a unit and its drain moves
  little with vdd.
- MVCN is eight cascode units in series, diode-connected, and RVCN is gone.
  At eight times the tail cascodes' density the stack's Vgs lifts tail_mid
  above vcn_edge by a few kT/q, which follows the mirror units' vdss over
  temperature and hardly moves with the bias.
- RVCNH 85k to 42k and 12 followers in place of 6. The followers' lower
  density makes up the smaller drop, so the tail cascode keeps its margin when
  hot at bias_scale 0.8 and the tail rises less with the bias.

Less degeneration costs noise, mismatch and common-mode rejection. The input
noise rose from 1.119 to 1.134 nA rms at ss_cold (limit 2), the drawn core's
smallest share over mismatch fell from 0.438 to 0.374 uA (limit 0.1), and the
worst CMRR sample at tt fell from 49.6 to 47.2 dB (a stretch row, already
missed). The calibration range did not move (1.025 uA at ss_cold). The offset
and drift benches were not run here.

## Runs

Every figure below is from `signoff sim -j 2` on the changed cells. The
crossings used crossings/cromag_crossings.toml, which then simulated the core
from its schematic; the sign-off corners use signoff/cromag.toml with the drawn
core's extraction. `make layout` and `signoff run signoff/cromag_core.toml`
gave SIGNOFF PASS (DRC, LVS, core_share, the LVS fault caught).

Opmargin, mV, bias_scale 0.8 / 1.0 / 1.2:

| corner | sensor | tail | cancellation | buffer | output sink |
|---|---|---|---|---|---|
| ss_hot | 55.9 / 55.7 / 55.5 | 11.8 / 12.7 / 13.7 | 26.4 / 47.0 / 21.0 | 75.8 / 55.5 / 35.3 | 149.0 / 176.4 / 202.9 |
| ff_cold | 51.3 / 51.8 / 52.2 | 24.7 / 28.1 / 31.3 | 24.0 / 41.1 / 58.3 | 206.5 / 192.9 / 179.1 | 20.5 / 35.8 / 51.1 |
| ff_hot_low | 51.2 / 51.1 / 51.0 | 10.3 / 13.6 / 16.8 | 30.3 / 51.2 / 21.3 | 79.6 / 57.8 / 31.1 | 140.9 / 165.7 / 186.8 |
| sf | 56.2 / 56.4 / 56.6 | 29.0 / 29.8 / 30.1 | 25.8 / 44.7 / 63.6 | 141.5 / 124.4 / 107.8 | 84.6 / 105.0 / 124.7 |
| fs | 53.0 / 53.2 / 53.5 | 21.1 / 22.9 / 23.7 | 26.0 / 44.9 / 63.8 | 159.9 / 142.5 / 125.8 | 66.6 / 87.8 / 108.1 |
| ss_res_bcs | 52.5 / 52.7 / 52.9 | 15.3 / 16.3 / 17.3 | 23.0 / 39.7 / 56.4 | 225.4 / 209.2 / 193.7 | 111.5 / 131.7 / 151.1 |
| ff_res_wcs | 59.1 / 59.3 / 59.4 | 17.3 / 21.0 / 24.6 | 31.7 / 53.0 / 74.2 | 53.3 / 34.7 / 16.4 | 46.5 / 68.7 / 90.2 |
| tt | 53.4 / 53.6 / 53.9 | 24.9 / 26.0 / 26.6 | 25.0 / 43.7 / 62.3 | 150.5 / 132.9 / 115.9 | 75.2 / 96.1 / 116.2 |
| ss_cold | 52.2 / 52.5 / 52.8 | 15.4 / 16.4 / 17.4 | 38.2 / 58.5 / 78.8 | 220.4 / 202.7 / 185.8 | 128.8 / 151.1 / 172.9 |
| ff_hot | 57.2 / 57.2 / 57.2 | 14.1 / 17.1 / 20.0 | 13.5 / 30.5 / 47.4 | 58.4 / 40.6 / 23.1 | 23.1 / 43.6 / 63.3 |

The output sinks at ff_cold fell from 102.8 to 20.5 mV at bias_scale 0.8.
The old MVCNB was saturated there (vcn_edge 182 mV), which put vcn at 0.524 V,
and vcn is now 0.436 V. The other benches at tt, ss_cold and ff_hot:

| bench | tt | ss_cold | ff_hot | before |
|---|---|---|---|---|
| transimpedance at 1 kHz (kOhm) | 198.1 | 216.9 | 179.7 | 198.2 / 217.0 / 179.8 |
| bandwidth (kHz) | 677.6 | 560.7 | 844.1 | 676.6 / 560.0 / 843.1 |
| input noise (nA rms) | 1.063 | 1.134 | 1.004 | 1.046 / 1.119 / 0.983 |
| vcm_error, worst bias_scale (mV) | 1.68 | 3.82 | 2.75 | 1.78 / 3.99 / 2.73 |
| share_min, cm bench (uA) | 0.425 | 0.444 | 0.433 | 0.435 / 0.458 / 0.442 |
| calibration range (uA) | 1.046 | 1.025 | 1.098 | 1.045 / 1.025 / 1.097 |
| start-up (us) | 11.4 | 12.2 | 11.0 | 11.6 / 12.8 / 11.2 |
| booster loop phase margin (deg) | 62.1 | 62.5 | 62.7 | 61.7 / 62.3 / 62.0 |
| CM loop phase margin (deg) | 66.2 | 67.9 | 65.7 | 65.3 / 67.8 / 63.9 |
| core_share, 10 samples (uA) | 0.374 | 0.376 | 0.399 | 0.438 / 0.460 / 0.450 |

The supply current at tt is 48.3 uA, as before. The "before" figures are the
README's, from the CI run of commit 23f8c0b.

## On the extracted core

The crossing configuration now simulates the drawn core's extraction, as CI
does. With it the sensor halves at ff_hot_low read 49.8, 49.7 and 49.6 mV at
bias_scale 0.8, 1.0 and 1.2, about 1.4 mV below the schematic core's figures
and up to 0.4 mV short of their 50 mV bound. Every other margin holds at every
crossing (crossings document).

More lift above the sensor replica raises d1 and d2, and the channel bench's
buffer margin during the search at ff_hot pays for it. That margin was 7.4 mV
before the headroom fix and is 0.2 mV after it, because the lighter
degeneration leaves the outputs further apart before the trim. We ran
`signoff sim` on the extracted core with RGSH changed alone:

| RGSH | sensor at ff_hot_low (mV) | buffer margin during the search, ff_hot (mV) |
|---|---|---|
| 8.5k (5u, kept) | 49.8 / 49.7 / 49.6 | 0.2 |
| 12.7k (7.5u) | not run | -1.8 |
| 17k (10u) | 53.6 / 54.4 / 55.1 | -3.8 |

RGSH moves d1 at every corner alike, and the sensor margin gains about what
the search margin loses. The sensor needs 0.4 mV more and the search margin
has 0.2 mV, so no value of RGSH gives both rows their bound. RGSH stays at
8.5k, the sign-off row buffer_margin_search is met, and the sensor margin at
ff_hot_low is listed in signoff/pending.
