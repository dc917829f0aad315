# Crossings

Each block's shortest bench at corners that cross the specification's four: slow and cold with
nominal passives, fast and hot at low supply, and passives against transistors (slow devices
with low res and cap, fast devices with high res and cap, each at -40 and 125 C), all at 1.62 V.
`tb/crossings.toml` holds them as a configuration with the specification's limits and the
project's own comparator rows, and `make crossings` runs it with `signoff run`, whose verdict
and table are given here. It runs outside CI. The two crossings where blocks once missed a row
(fast and hot at low supply, with nominal and with high passives) are also held in CI by
`signoff/phasmid_crossings.toml`, with the settling and slow-mode OTA rows and the project's own
45 ns settling row.

| corner | process | res, cap | temp | VDD |
|---|---|---|---|---|
| x_ss_cold | ss | nominal | -40 C | 1.62 V |
| x_ff_hot_low | ff | nominal | 125 C | 1.62 V |
| x_ss_rclow_cold | ss | low, low | -40 C | 1.62 V |
| x_ss_rclow_hot | ss | low, low | 125 C | 1.62 V |
| x_ff_rchigh_cold | ff | high, high | -40 C | 1.62 V |
| x_ff_rchigh_hot | ff | high, high | 125 C | 1.62 V |

The run below is `signoff run tb/crossings.toml` on the circuits of commit 1ad2081, both
integrators extracted and the other blocks schematics. It took 2.2 minutes on 8 cores and 15.9
CPU-minutes, and ended SIGNOFF FAIL: every row was met where it was measured, but `settle_fast`
gave no value at x_ss_rclow_hot, where the extracted first integrator's output stays outside the
0.1 % band to the end of PH2 (listed in `signoff/pending`). signoff draws the comparator's
mismatch at one corner of this configuration, x_ss_cold.

| row | limit | x_ss_cold | x_ff_hot_low | x_ss_rclow_cold | x_ss_rclow_hot | x_ff_rchigh_cold | x_ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| ota_gain_fast | >= 50 dB | 61.17 | 52.49 | 61.17 | 57.21 | 59.3 | 52.49 |
| ota_gain_slow | >= 50 dB | 60.64 | 51.29 | 60.64 | 59.08 | 59.93 | 51.29 |
| pm_dm_fast | >= 60 deg | 80.97 | 82.28 | 81.15 | 81.65 | 81.42 | 82.22 |
| pm_dm_slow | >= 60 deg | 82.47 | 82.27 | 82.51 | 81.57 | 82.29 | 82.19 |
| pm_cm_fast | >= 60 deg | 83.01 | 85.85 | 83.51 | 85.57 | 85.6 | 85.07 |
| pm_cm_slow | >= 60 deg | 85.41 | 84.37 | 86.27 | 86.7 | 86.16 | 84.16 |
| settle_fast | <= 55 ns | 23.72 | 33.48 | 22.00 | no value | 26.04 | 37.11 |
| settle_slow | <= 440 ns | 137.5 | 172.2 | 127.6 | 157 | 138.5 | 185.4 |
| sampler_thd | <= -74 dBc | -126.3 | -127.1 | -124.3 | -124 | -131.3 | -103.1 |
| comp_undecided | <= 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_wrong | <= 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_edges | <= 0  | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_decision | <= 2 ns | 1.573 | 1.1 | 1.647 | 1.633 | 0.9463 | 1.066 |
| comp_kick_sum | <= 5 mV | 0.0573 | 1.067 | 0.0692 | 0.5495 | 0.1061 | 0.9915 |
| comp_kick_tap | <= 5 mV | 1.118 | 1.209 | 1.165 | 1.16 | 1.147 | 1.13 |
| comp_offset | <= 10 mV | 3.023 (sigma of 20 draws) | not run | not run | not run | not run | not run |

At x_ss_rclow_hot the first integrator's output reaches 0.5393 V within 30 ns of the step's
PH2 and then falls by about 0.9 mV, 0.16 % of the step, over some 200 ns to 0.5385 V, so it
does not enter the 0.1 % band around its final value within the phase. The schematic of the
same block at that crossing settles in 22.96 ns (tau 3.11 ns), and the previous design, with
int1's OTA at 17 fingers, settled there in 41.0 ns on its extracted layout.
