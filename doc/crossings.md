# Crossings

Each block's shortest bench at corners that cross the specification's four: slow and cold
with nominal passives, fast and hot at low supply, and passives against transistors (slow
devices with low res and cap, fast devices with high res and cap, each at -40 and 125 C),
all at 1.62 V, from `tb/crossings.toml` by `python3 scripts/crossings.py run`.
They are run once, outside CI; phasmid_int1 is its extracted layout, the other blocks their
schematics. A verdict is against the row of `signoff/phasmid.toml` or its limits that holds
the figure, at the crossing; figures with no row are given for reference.

| corner | process | res, cap | temp | VDD |
|---|---|---|---|---|
| x_ss_cold | ss | nominal | -40 C | 1.62 V |
| x_ff_hot_low | ff | nominal | 125 C | 1.62 V |
| x_ss_rclow_cold | ss | low, low | -40 C | 1.62 V |
| x_ss_rclow_hot | ss | low, low | 125 C | 1.62 V |
| x_ff_rchigh_cold | ff | high, high | -40 C | 1.62 V |
| x_ff_rchigh_hot | ff | high, high | 125 C | 1.62 V |

| bench | crossing | figure | value | limit | verdict |
|---|---|---|---|---|---|
| ota_fast | x_ss_cold | gain_db | 61.624 | >= 50 dB | met |
| ota_fast | x_ss_cold | pm_dm_deg | 83.722 | >= 60 deg | met |
| ota_fast | x_ss_cold | pm_cm_deg | 82.297 | >= 60 deg | met |
| ota_fast | x_ss_cold | tail_margin_v | 0.503 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_fast | x_ff_hot_low | gain_db | 50.419 | >= 50 dB | met |
| ota_fast | x_ff_hot_low | pm_dm_deg | 83.694 | >= 60 deg | met |
| ota_fast | x_ff_hot_low | pm_cm_deg | 85.331 | >= 60 deg | met |
| ota_fast | x_ff_hot_low | tail_margin_v | 0.906 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_fast | x_ss_rclow_cold | gain_db | 61.624 | >= 50 dB | met |
| ota_fast | x_ss_rclow_cold | pm_dm_deg | 83.779 | >= 60 deg | met |
| ota_fast | x_ss_rclow_cold | pm_cm_deg | 82.803 | >= 60 deg | met |
| ota_fast | x_ss_rclow_cold | tail_margin_v | 0.503 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_fast | x_ss_rclow_hot | gain_db | 56.918 | >= 50 dB | met |
| ota_fast | x_ss_rclow_hot | pm_dm_deg | 82.821 | >= 60 deg | met |
| ota_fast | x_ss_rclow_hot | pm_cm_deg | 84.766 | >= 60 deg | met |
| ota_fast | x_ss_rclow_hot | tail_margin_v | 0.732 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_fast | x_ff_rchigh_cold | gain_db | 59.92 | >= 50 dB | met |
| ota_fast | x_ff_rchigh_cold | pm_dm_deg | 83.416 | >= 60 deg | met |
| ota_fast | x_ff_rchigh_cold | pm_cm_deg | 84.618 | >= 60 deg | met |
| ota_fast | x_ff_rchigh_cold | tail_margin_v | 0.68 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_fast | x_ff_rchigh_hot | gain_db | 50.419 | >= 50 dB | met |
| ota_fast | x_ff_rchigh_hot | pm_dm_deg | 83.661 | >= 60 deg | met |
| ota_fast | x_ff_rchigh_hot | pm_cm_deg | 84.951 | >= 60 deg | met |
| ota_fast | x_ff_rchigh_hot | tail_margin_v | 0.906 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_slow | x_ss_cold | gain_db | 60.936 | >= 50 dB | met |
| ota_slow | x_ss_cold | pm_dm_deg | 84.472 | >= 60 deg | met |
| ota_slow | x_ss_cold | pm_cm_deg | 84.414 | >= 60 deg | met |
| ota_slow | x_ss_cold | tail_margin_v | 0.693 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_slow | x_ff_hot_low | gain_db | 47.355 | >= 50 dB | missed |
| ota_slow | x_ff_hot_low | pm_dm_deg | 84.465 | >= 60 deg | met |
| ota_slow | x_ff_hot_low | pm_cm_deg | 81.248 | >= 60 deg | met |
| ota_slow | x_ff_hot_low | tail_margin_v | 1.15 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_slow | x_ss_rclow_cold | gain_db | 60.936 | >= 50 dB | met |
| ota_slow | x_ss_rclow_cold | pm_dm_deg | 84.5 | >= 60 deg | met |
| ota_slow | x_ss_rclow_cold | pm_cm_deg | 84.883 | >= 60 deg | met |
| ota_slow | x_ss_rclow_cold | tail_margin_v | 0.693 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_slow | x_ss_rclow_hot | gain_db | 58.547 | >= 50 dB | met |
| ota_slow | x_ss_rclow_hot | pm_dm_deg | 83.66 | >= 60 deg | met |
| ota_slow | x_ss_rclow_hot | pm_cm_deg | 84.229 | >= 60 deg | met |
| ota_slow | x_ss_rclow_hot | tail_margin_v | 0.979 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_slow | x_ff_rchigh_cold | gain_db | 60.051 | >= 50 dB | met |
| ota_slow | x_ff_rchigh_cold | pm_dm_deg | 84.48 | >= 60 deg | met |
| ota_slow | x_ff_rchigh_cold | pm_cm_deg | 84.771 | >= 60 deg | met |
| ota_slow | x_ff_rchigh_cold | tail_margin_v | 0.866 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| ota_slow | x_ff_rchigh_hot | gain_db | 47.355 | >= 50 dB | missed |
| ota_slow | x_ff_rchigh_hot | pm_dm_deg | 84.41 | >= 60 deg | met |
| ota_slow | x_ff_rchigh_hot | pm_cm_deg | 81.58 | >= 60 deg | met |
| ota_slow | x_ff_rchigh_hot | tail_margin_v | 1.15 | review DR4: tail VSD - VDSAT >= 0.05 V | met |
| settle_fast | x_ss_cold | settle_ns | 37.492 | <= 55 ns | met |
| settle_fast | x_ff_hot_low | settle_ns | 51.929 | <= 55 ns | met |
| settle_fast | x_ss_rclow_cold | settle_ns | 34.627 | <= 55 ns | met |
| settle_fast | x_ss_rclow_hot | settle_ns | 41.031 | <= 55 ns | met |
| settle_fast | x_ff_rchigh_cold | settle_ns | 40.942 | <= 55 ns | met |
| settle_fast | x_ff_rchigh_hot | settle_ns | 57.183 | <= 55 ns | missed |
| settle_slow | x_ss_cold | settle_ns | 235.1 | <= 440 ns | met |
| settle_slow | x_ff_hot_low | settle_ns | 299.78 | <= 440 ns | met |
| settle_slow | x_ss_rclow_cold | settle_ns | 217.28 | <= 440 ns | met |
| settle_slow | x_ss_rclow_hot | settle_ns | 266.01 | <= 440 ns | met |
| settle_slow | x_ff_rchigh_cold | settle_ns | 240.09 | <= 440 ns | met |
| settle_slow | x_ff_rchigh_hot | settle_ns | 324.49 | <= 440 ns | met |
| sampler | x_ss_cold | thd_dbc | -127.7 | <= -74 dBc | met |
| sampler | x_ff_hot_low | thd_dbc | -127.42 | <= -74 dBc | met |
| sampler | x_ss_rclow_cold | thd_dbc | -125.11 | <= -74 dBc | met |
| sampler | x_ss_rclow_hot | thd_dbc | -124.1 | <= -74 dBc | met |
| sampler | x_ff_rchigh_cold | thd_dbc | -129.69 | <= -74 dBc | met |
| sampler | x_ff_rchigh_hot | thd_dbc | -99.35 | <= -74 dBc | met |
| comp_offset | x_ss_cold | offset_mv | sigma 3.58 (20 draws) | <= 10 mV | met |
| comp_offset | x_ff_hot_low | offset_mv | sigma 3.55 (20 draws) | <= 10 mV | met |
| comp_offset | x_ss_rclow_cold | offset_mv | sigma 3.6 (20 draws) | <= 10 mV | met |
| comp_offset | x_ss_rclow_hot | offset_mv | sigma 3.71 (20 draws) | <= 10 mV | met |
| comp_offset | x_ff_rchigh_cold | offset_mv | sigma 3.38 (20 draws) | <= 10 mV | met |
| comp_offset | x_ff_rchigh_hot | offset_mv | sigma 3.47 (20 draws) | <= 10 mV | met |
| comp_check | x_ss_cold | undecided | 0 | <= 0 | met |
| comp_check | x_ss_cold | wrong | 0 | <= 0 | met |
| comp_check | x_ss_cold | edges_between | 0 | <= 0 | met |
| comp_check | x_ss_cold | decision_ns | 1.4659 | <= 2 ns | met |
| comp_check | x_ss_cold | kick_sum_mv | 0.046 | <= 5 mV | met |
| comp_check | x_ss_cold | kick_tap_mv | 1.2266 | <= 5 mV | met |
| comp_check | x_ff_hot_low | undecided | 0 | <= 0 | met |
| comp_check | x_ff_hot_low | wrong | 0 | <= 0 | met |
| comp_check | x_ff_hot_low | edges_between | 0 | <= 0 | met |
| comp_check | x_ff_hot_low | decision_ns | 1.1626 | <= 2 ns | met |
| comp_check | x_ff_hot_low | kick_sum_mv | 1.2672 | <= 5 mV | met |
| comp_check | x_ff_hot_low | kick_tap_mv | 1.3175 | <= 5 mV | met |
| comp_check | x_ss_rclow_cold | undecided | 0 | <= 0 | met |
| comp_check | x_ss_rclow_cold | wrong | 0 | <= 0 | met |
| comp_check | x_ss_rclow_cold | edges_between | 0 | <= 0 | met |
| comp_check | x_ss_rclow_cold | decision_ns | 1.5258 | <= 2 ns | met |
| comp_check | x_ss_rclow_cold | kick_sum_mv | 0.0531 | <= 5 mV | met |
| comp_check | x_ss_rclow_cold | kick_tap_mv | 1.3075 | <= 5 mV | met |
| comp_check | x_ss_rclow_hot | undecided | 0 | <= 0 | met |
| comp_check | x_ss_rclow_hot | wrong | 0 | <= 0 | met |
| comp_check | x_ss_rclow_hot | edges_between | 0 | <= 0 | met |
| comp_check | x_ss_rclow_hot | decision_ns | 1.6261 | <= 2 ns | met |
| comp_check | x_ss_rclow_hot | kick_sum_mv | 0.5329 | <= 5 mV | met |
| comp_check | x_ss_rclow_hot | kick_tap_mv | 1.2542 | <= 5 mV | met |
| comp_check | x_ff_rchigh_cold | undecided | 0 | <= 0 | met |
| comp_check | x_ff_rchigh_cold | wrong | 0 | <= 0 | met |
| comp_check | x_ff_rchigh_cold | edges_between | 0 | <= 0 | met |
| comp_check | x_ff_rchigh_cold | decision_ns | 0.9065 | <= 2 ns | met |
| comp_check | x_ff_rchigh_cold | kick_sum_mv | 0.0766 | <= 5 mV | met |
| comp_check | x_ff_rchigh_cold | kick_tap_mv | 1.1875 | <= 5 mV | met |
| comp_check | x_ff_rchigh_hot | undecided | 0 | <= 0 | met |
| comp_check | x_ff_rchigh_hot | wrong | 0 | <= 0 | met |
| comp_check | x_ff_rchigh_hot | edges_between | 0 | <= 0 | met |
| comp_check | x_ff_rchigh_hot | decision_ns | 1.1341 | <= 2 ns | met |
| comp_check | x_ff_rchigh_hot | kick_sum_mv | 1.219 | <= 5 mV | met |
| comp_check | x_ff_rchigh_hot | kick_tap_mv | 1.2216 | <= 5 mV | met |
| dac_units | x_ss_cold | dac_sigma_pct | 0.0034013 | plan: sigma 0.05 % a unit with mismatch; here none | (no row) |
| dac_units | x_ss_cold | cs_p_pct | 0.78454 | | (no row) |
| dac_units | x_ss_cold | cs_n_pct | 0.78755 | | (no row) |
| dac_units | x_ss_cold | dac_unit_ff | 193.25 | | (no row) |
| dac_units | x_ff_hot_low | dac_sigma_pct | 0.0035858 | plan: sigma 0.05 % a unit with mismatch; here none | (no row) |
| dac_units | x_ff_hot_low | cs_p_pct | 0.78945 | | (no row) |
| dac_units | x_ff_hot_low | cs_n_pct | 0.79187 | | (no row) |
| dac_units | x_ff_hot_low | dac_unit_ff | 193.25 | | (no row) |
| dac_units | x_ss_rclow_cold | dac_sigma_pct | 0.0039038 | plan: sigma 0.05 % a unit with mismatch; here none | (no row) |
| dac_units | x_ss_rclow_cold | cs_p_pct | 0.89659 | | (no row) |
| dac_units | x_ss_rclow_cold | cs_n_pct | 0.9 | | (no row) |
| dac_units | x_ss_rclow_cold | dac_unit_ff | 169.06 | | (no row) |
| dac_units | x_ss_rclow_hot | dac_sigma_pct | 0.0039863 | plan: sigma 0.05 % a unit with mismatch; here none | (no row) |
| dac_units | x_ss_rclow_hot | cs_p_pct | 0.89854 | | (no row) |
| dac_units | x_ss_rclow_hot | cs_n_pct | 0.90143 | | (no row) |
| dac_units | x_ss_rclow_hot | dac_unit_ff | 169.06 | | (no row) |
| dac_units | x_ff_rchigh_cold | dac_sigma_pct | 0.0029606 | plan: sigma 0.05 % a unit with mismatch; here none | (no row) |
| dac_units | x_ff_rchigh_cold | cs_p_pct | 0.6942 | | (no row) |
| dac_units | x_ff_rchigh_cold | cs_n_pct | 0.69654 | | (no row) |
| dac_units | x_ff_rchigh_cold | dac_unit_ff | 219.27 | | (no row) |
| dac_units | x_ff_rchigh_hot | dac_sigma_pct | 0.003139 | plan: sigma 0.05 % a unit with mismatch; here none | (no row) |
| dac_units | x_ff_rchigh_hot | cs_p_pct | 0.69596 | | (no row) |
| dac_units | x_ff_rchigh_hot | cs_n_pct | 0.69813 | | (no row) |
| dac_units | x_ff_rchigh_hot | dac_unit_ff | 219.27 | | (no row) |

## Runs

| bench | started, wall time |
|---|---|
| ota_fast | 2026-12-21 05:46 UTC, 125 s |
| ota_slow | 2026-12-21 05:49 UTC, 139 s |
| settle_fast | 2026-12-21 06:15 UTC, 234 s |
| settle_slow | 2026-12-21 06:19 UTC, 387 s |
| sampler | 2026-12-21 05:51 UTC, 134 s |
| comp_offset | 2026-12-21 06:26 UTC, 291 s |
| comp_check | 2026-12-21 06:31 UTC, 73 s |
| dac_units | 2026-12-21 05:53 UTC, 83 s |

## Missed or failed

- ota_slow at x_ff_hot_low: gain_db 47.355 against >= 50 dB
- ota_slow at x_ff_rchigh_hot: gain_db 47.355 against >= 50 dB
- settle_fast at x_ff_rchigh_hot: settle_ns 57.183 against <= 55 ns
