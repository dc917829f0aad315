# Design review: tests and results

Each case of the design review (`doc/design_review.rst`) is listed with the test or run that
shows its fix and what that run gave. All figures are from the schematic with estimated wire
loads, run by `signoff run signoff/phasmid.toml` or by `signoff sim` on the bench named, unless
a line says otherwise. Nothing here is extracted yet.

| case | test or run | result |
|---|---|---|
| DR1 | `ota_fast`, `ota_slow` at all four corners; int1 held in PH1 and in PH2 | Met. At every corner and in both modes `gain_phi1_db` and `gain_phi2_db` of int1 agree within 0.02 dB while the loop gains differ by about 9.6 dB (59.6 and 50.0 dB at tt, fast). The worst gain over both integrators and both held states is 57.4 dB (ss_hot, fast). With the bench-only DC paths removed the deck stops with 'operating point without a DC path' and prints no figure (run once while the bench was written). |
| DR2 | `settle_fast`, `settle_slow` against the long-held value; a sensitivity run at tt outside the configuration | Met. `settle_ns` is 31.0 ns at tt and 41.7 ns at ss_hot in fast mode, 178 ns and 233 ns in slow mode. At tt, lowering the OTA gain from 59.8 dB to 49.9 dB with the same gm moved `settle_ns` from 31.07 ns to 30.89 ns (0.6 %); halving IBIAS moved it to 54.67 ns (1.76 times), with tau 1.74 times and slew 0.53 times. |
| DR3 | `tb/switch_ron.sp` at ss_cold over 0.3 V to 1.3 V (run with `sizing/corner_run.py`, not in CI) | Met for every switch in use. At ss_cold: bootstrapped input switch 44-54 Ohm (Ron times Cs1 0.07 ns against T/20 = 6.25 ns); int1's phase-2 switches 56 Ohm; nfet_01v8_lvt transmission gate 5/0.15 with 5/0.35 at most 4.38 kOhm at 0.9 V, 5.83 ns even into 1.33 pF, and the summing, int2 and CMFB gates drive 34-200 fF. For reference at 0.8 V: nfet_01v8 5/0.15 20.9 kOhm, nfet_01v8_lvt 2.19 kOhm, pfet_01v8 4/0.15 5.8 MOhm. |
| DR4 | `ota_fast`, `ota_slow` print `tail_vsd` and `tail_vdsat` | Met. Tail source-drain voltage at ss_cold 0.648 V against a saturation voltage of 0.146 V in fast mode, 0.758 V against 0.065 V in slow mode. |
| DR5 | `dc_fast` prints `decision_margin_ns`, the least time from a D edge after the strobe to PH2's rise | Missed. `dc_fast` prints `decision_margin_ns` = -5.2 ns at ss_cold: the last D edge comes 5.2 ns after PH2's rise, about 7.8 ns after the strobe against the 5 ns budget; ss_hot gives +2.1 ns. At tt it reads -122 ns, a D edge far from any strobe, which points at a comparator output that moved at a reset (`dc_slow` at tt refused its record for an output between levels at a clock rise). The DAC units follow their codes from PH1's fall, so the late code costs settling time inside PH2 only, and `dc_fast` is met there (0.067 %FS). The case stands in `signoff/pending`. |
| DR6 | `sine_fast` prints `cpu_s_per_cycle`; the whole CI run is timed | Missed. The first 64-cycle run at tt took 4.7 s of CPU per cycle with gear integration and the sparse solver; trapezoidal integration with KLU brought an 8-cycle profile to 1.8 s per cycle, a lone 1056-cycle `sine_fast` at tt took 35 minutes of wall time beside three other simulations (2.0 s per cycle), and in the whole run in a clean clone, with eight simulations at once, `sine_fast` printed `cpu_s_per_cycle = 2.49`, against the 1.2 s budget. The whole CI time is recorded in the closing note of each landing. The case stands in `signoff/pending`. |
| DR7 | `settle_fast` at ss_hot prints `tau_ns` and `overshoot_pct` beside `settle_ns` | Row met, design target missed by 2 %. At ss_hot `settle_ns` is 41.7 ns (limit 55 ns), tau 5.61 ns against the 5.5 ns target, overshoot at most 0.001 %; slew 74 V/us against 60 V/us. |
| DR8 | the model at each corner with offsets as simulated and zeroed | Not built yet: the model comes in a later step. |
| DR9 | `tests/test_meas.py::test_20mv_reads_one_percent` | Passes: 20 mV of differential error reads 1.00 %FS. |
| DR10 | `startup_fast`, `startup_slow` ramp the references and input with VDD; `make refs-first` applies them first | Partly met. The start-up rows ramp the references and input with VDD and are met (at most 0.22 %FS). With the references and input applied first (`make refs-first`, tt), the DAC drivers first drew 21 mA from VREFP through their wells at VDD; their well now sits on VREFP, and the steady currents at VDD = 0 are 15 uA (VREFP), 10 uA (VREFN), 0.54 mA (INP at 1.05 V, through the summing switches' wells) and 4 uA (INN). While VDD ramps, the pins' peak currents are 3.0 mA (VREFP), 7.9 mA (VREFN), 3.9 mA (INP) and 2.8 mA (INN), above the 1 mA aim, so the datasheet asks for VDD first. The case stands in `signoff/pending`. |
| C1 | `comp_offset` at the outermost tap pair (threshold 6g/7), with the midpoint pair as `offset_mid_mv` | Met. With SP paired against RP and SN against RN, the outermost pair's offset sigma over 20 draws is 5.36 mV at tt, 5.48 mV at ss_hot, 5.29 mV at ss_cold and 5.37 mV at ff_cold (mean -2.5 mV), under the row's 10 mV and just over the plan's 5 mV; the midpoint pair's sigma is 4.9-5.3 mV. |

## Block figures at typical

Figures at tt in fast mode unless marked, from the runs named; the plan's budgets are in the
right-hand column.

| figure | result | plan | run |
|---|---|---|---|
| OTA DC gain | 59.8 dB (slow mode 60.7 dB) | at least 56 dB | `ota_fast`, `ota_slow` |
| differential phase margin | 80.6 deg (slow 81.5 deg) | at least 70 deg | `ota_fast`, `ota_slow` |
| common-mode phase margin | 84.7 deg (slow 84.1 deg) | at least 70 deg | `ota_fast`, `ota_slow` |
| unity-gain frequency, int1 held in PH2 | 39.2 MHz | | `ota_fast` |
| settling to 0.1 % of 0.55 V | 31.0 ns (slow 178 ns) | 38 ns | `settle_fast`, `settle_slow` |
| tau, slew | 4.09 ns, 91 V/us | at most 5.5 ns, at least 60 V/us | `settle_fast` |
| comparator offset sigma, outermost pair | 5.36 mV (20 draws) | at most 5 mV | `comp_offset` |
| sampler THD | -125.3 dBc (-84.4 dBc after the bottom plate opens) | at most -80 dBc | `sampler` |
| power, fast | 1.14 mW: OTAs 1.00 mW, bias 0.05 mW, the rest 0.09 mW | 1.15 mW | `sine_fast`, `ota_fast` |
| power, slow | 0.184 mW | 0.18 mW | `sine_slow` |
| MOSFETs in phasmid_mod | 677 | at most 550 | counted from `ip/` |
