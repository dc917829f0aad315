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

The run below is `signoff run tb/crossings.toml` on the circuits of commit 7fe6414, both
integrators extracted and the other blocks schematics. It took 2.7 minutes on 8 cores and 20.4
CPU-minutes, and ended SIGNOFF PASS: every row is met at every crossing. signoff draws the
comparator's mismatch at one corner of this configuration, x_ss_cold.

| row | limit | x_ss_cold | x_ff_hot_low | x_ss_rclow_cold | x_ss_rclow_hot | x_ff_rchigh_cold | x_ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| ota_gain_fast | >= 50 dB | 61.17 | 52.49 | 61.17 | 57.21 | 59.3 | 52.49 |
| ota_gain_slow | >= 50 dB | 60.64 | 51.29 | 60.64 | 59.08 | 59.93 | 51.29 |
| pm_dm_fast | >= 60 deg | 80.96 | 82.27 | 81.14 | 81.64 | 81.42 | 82.22 |
| pm_dm_slow | >= 60 deg | 82.47 | 82.27 | 82.5 | 81.56 | 82.28 | 82.18 |
| pm_cm_fast | >= 60 deg | 82.78 | 85.67 | 83.26 | 85.35 | 85.43 | 84.9 |
| pm_cm_slow | >= 60 deg | 85.26 | 84.45 | 86.12 | 86.55 | 86.03 | 84.22 |
| settle_fast | <= 55 ns | 23.75 | 38.65 | 22.02 | 32.65 | 26.09 | 41.19 |
| settle_slow | <= 440 ns | 137.5 | 172 | 127.6 | 157.4 | 138.5 | 185.2 |
| sampler_thd | <= -74 dBc | -105.6 | -110.9 | -90.76 | -128.5 | -103.6 | -125.7 |
| comp_undecided | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_wrong | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_edges | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comp_decision | <= 2 ns | 1.573 | 1.1 | 1.647 | 1.633 | 0.9463 | 1.066 |
| comp_kick_sum | <= 5 mV | 0.0573 | 1.067 | 0.0692 | 0.5495 | 0.1061 | 0.9915 |
| comp_kick_tap | <= 5 mV | 1.118 | 1.209 | 1.165 | 1.16 | 1.147 | 1.13 |
| comp_offset | <= 10 mV | 3.023 (sigma of 20 draws) | not run | not run | not run | not run | not run |

An earlier run of the same configuration, on the circuits of 1ad2081, ended SIGNOFF FAIL:
`settle_fast` gave no value at x_ss_rclow_hot, where the extracted first integrator's output
reached 0.5393 V within 30 ns of the step's PH2 and then fell by about 0.9 mV over some 200 ns,
so it never entered the 0.1 % band within the phase. The CMFB's phase tracks had pumped the
outputs' common mode down (`doc/notes.md`); with them reordered it settles there in 32.7 ns, and
that crossing is now held in CI by `signoff/phasmid_crossings.toml` as well.
