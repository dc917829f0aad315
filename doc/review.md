# Design review: tests and results

Each case of the design review (`doc/design_review.rst`) is listed with the test or run that
shows its fix and what that run gave. Figures of the cases DR1 to DR10 and C1 are from the
previous step's schematic with estimated wire loads unless a line says otherwise; the cases R1
to R6 and P5 are from this step, on the drawn and extracted first integrator where a bench holds
it. A run named "signoff run" is the whole sign-off in a clean clone; other runs are single
benches by `signoff sim`, or scratch decks where said.

| case | test or run | result |
|---|---|---|
| DR1 | `ota_fast`, `ota_slow` at all four corners; int1 held in PH1 and in PH2 | Met. At every corner and in both modes `gain_phi1_db` and `gain_phi2_db` of int1 agree within 0.02 dB while the loop gains differ by about 9.6 dB (59.6 and 50.0 dB at tt, fast). The worst gain over both integrators and both held states is 57.4 dB (ss_hot, fast). With the bench-only DC paths removed the deck stops with 'operating point without a DC path' and prints no figure (run once while the bench was written). |
| DR2 | `settle_fast`, `settle_slow` against the long-held value; a sensitivity run at tt outside the configuration | Met. `settle_ns` is 31.0 ns at tt and 41.7 ns at ss_hot in fast mode, 178 ns and 233 ns in slow mode. At tt, lowering the OTA gain from 59.8 dB to 49.9 dB with the same gm moved `settle_ns` from 31.07 ns to 30.89 ns (0.6 %); halving IBIAS moved it to 54.67 ns (1.76 times), with tau 1.74 times and slew 0.53 times. |
| DR3 | `tb/switch_ron.sp` at ss_cold over 0.3 V to 1.3 V (run with `sizing/corner_run.py`, not in CI) | Met for every switch in use. At ss_cold: bootstrapped input switch 44-54 Ohm (Ron times Cs1 0.07 ns against T/20 = 6.25 ns); int1's phase-2 switches 56 Ohm; nfet_01v8_lvt transmission gate 5/0.15 with 5/0.35 at most 4.38 kOhm at 0.9 V, 5.83 ns even into 1.33 pF, and the summing, int2 and CMFB gates drive 34-200 fF. For reference at 0.8 V: nfet_01v8 5/0.15 20.9 kOhm, nfet_01v8_lvt 2.19 kOhm, pfet_01v8 4/0.15 5.8 MOhm. |
| DR4 | `ota_fast`, `ota_slow` print `tail_vsd` and `tail_vdsat` | Met. Tail source-drain voltage at ss_cold 0.648 V against a saturation voltage of 0.146 V in fast mode, 0.758 V against 0.065 V in slow mode. |
| DR5 | `dc_fast` prints `decision_margin_ns`, the least time from a D edge after the strobe to PH2's rise | Met in this step with the new comparator: `dc_fast` at tt prints 0.48 ns and `dc_slow` at tt 0.79 ns (D settled before PH2 rises); the final run's figure at every corner is in the README. In the previous step it read -5.2 ns at ss_cold. |
| DR6 | `sine_fast` prints `cpu_s_per_cycle`; the whole CI run is timed, `make cost` | Missed. In the two clean-clone runs of this step `.ci/run` took 47 and 46 minutes on 8 cores and `make cost` counted 217 and 226 CPU-minutes (each run's wall time, eight at once), of which `dc_fast` and `dc_slow` take 134; `sine_fast` printed `cpu_s_per_cycle` = 1.10 there. In the previous step the review's run took 174 minutes and 875 CPU-minutes. |
| DR7 | `settle_fast` at ss_hot prints `tau_ns` and `overshoot_pct` beside `settle_ns` | Row met, design target missed. On the extracted int1 at ss_hot `settle_ns` is 50.7 ns (limit 55 ns), tau 7.10 ns against the 5.5 ns target, slew 55.8 V/us against 60 V/us: the extracted virtual grounds and top plates carry 260 to 285 fF each. Listed in `signoff/pending`. |
| DR8 | the model at each corner with offsets as simulated and zeroed | Not built yet: the model comes in a later step. |
| DR9 | `tests/test_meas.py::test_20mv_reads_one_percent` | Passes: 20 mV of differential error reads 1.00 %FS. |
| DR10 | `startup_fast`, `startup_slow` ramp the references and input with VDD; `make refs-first` applies them first | Partly met. The start-up rows ramp the references and input with VDD and are met (at most 0.22 %FS). With the references and input applied first (`make refs-first`, tt), the DAC drivers first drew 21 mA from VREFP through their wells at VDD; their well now sits on VREFP, and the steady currents at VDD = 0 are 15 uA (VREFP), 10 uA (VREFN), 0.54 mA (INP at 1.05 V, through the summing switches' wells) and 4 uA (INN). While VDD ramps, the pins' peak currents are 3.0 mA (VREFP), 7.9 mA (VREFN), 3.9 mA (INP) and 2.8 mA (INN), above the 1 mA aim, so the datasheet asks for VDD first. The case stands in `signoff/pending`. |
| C1 | `comp_offset` at the outermost tap pair (threshold 6g/7), with the midpoint pair as `offset_mid_mv` | Met. With the new comparator (SP against RP, SN against RN) the outermost pair's offset sigma over 20 draws is 3.64 mV at tt, 3.56 mV at ss_hot, 3.52 mV at ss_cold and 3.82 mV at ff_cold (`signoff sim --samples 20` at each corner), under the row's 10 mV and the plan's 5 mV. |
| R1 | `comp_check` at every corner (own rows); the SNDR routine and `dc_fast`/`dc_slow`, which refuse a record with an output between levels at a clock rise and print `decision_margin_ns` | Partly met. The comparator alone meets every `comp_check` row at every corner (clean-clone run): no undecided output, no wrong decision and no edge between decisions at 0, 10 uV and 1 mV from the trip point; decision at 1 mV 0.88 ns at tt, 1.55 ns at ss_hot, 1.42 ns at ss_cold, 0.54 ns at ff_cold (limit 2 ns); kickback at most 0.53 mV on the summing node and 1.36 mV on the taps. In the whole modulator under the loosened time steps (trtol 50) the records of `dc_fast` at ss_hot, ss_cold and ff_cold, `dc_slow` at tt, ss_hot and ss_cold, `startup_fast` at ss_cold and `startup_slow` at ss_hot and ss_cold were refused for an output between levels at a clock rise: a StrongARM sat at mid level through PH2 instead of regenerating. Runs without device bypass and with the comparator's nfets at L 0.15 failed the same way. Open in `signoff/pending`. |
| R2 | `settle_fast`, `settle_slow` take the switching DAC bit from a comparator strobed by the clock generator; `decision_margin_ns` in `dc_fast`, `dc_slow` | Met. On the extracted int1 `settle_fast` reads 33.3 to 50.7 ns over the corners (worst ss_hot, limit 55 ns) in `signoff run signoff/phasmid_int1.toml`. `dc_fast` at tt prints `decision_margin_ns` = 0.48 ns (D settled before PH2's rise); 40-cycle scratch runs (comparator before its nfets moved to L 0.18) gave 1.04 to 2.35 ns before PH2 for D and 0.83 to 1.99 ns for the DAC gates over the four corners. |
| R3 | `make cost` on the final run; 64-cycle scratch runs for the cycle time | Missed: see the closing figures of the final run in the README. A 64-cycle `sine_fast` took 0.76 s a cycle at tt and 1.43 s at ff_cold (schematic int1, shared machine), against 0.8 s; a `comp_offset` draw takes 4 to 5 s of CPU against 53 s before. The loosened tolerances that bought the speed were not held to tight runs: the tight `dc_fast` and `sine_fast` at tt passed their 70 and 90 minutes. |
| R4 | the decks | Done: `tb/sine.inc`, `tb/startup.inc`, `tb/settle.inc` and `tb/ota.inc` hold each family's body; the OTA figures at tt and ss_hot in both modes were identical before and after, but for the tail's saturation voltage, now read on its replica (at most 0.7 mV apart). |
| R5 | `ota_fast`, `ota_slow` (both integrators); power rows | Met at the specification's corners. int2's OTA runs at 4 of int1's 17 fingers; fast-mode power at tt 0.785 mW (1.14 mW before), slow-mode power 0.150 mW, which meets the 0.18 mW stretch row. At the crossing ff, 125 C, 1.62 V the quarter-current OTA reads 47.35 dB in slow mode, under the 50 dB row (`doc/crossings.md`, listed in `signoff/pending`). |
| R6 | the tree | Done: the documents live in `doc/`. |
| P5 | `scripts/dac_coupling.py` on the extracted int1 (`make coupling`); the layout fault `dac_route_under_top` | Met. The fourteen DAC bottom-plate couplings to their own top plates spread by 0.0251 fF (limit 0.05 fF); VGP and VGN totals differ by 0.21 fF (limit 1 fF). With the fault's detour under one TOPP strap DBP3 rises from 3.84 to 4.32 fF and the check fails (0.49 fF), as the faults check of `signoff/phasmid_int1.toml` requires. `tb/dac_units.sp` measures the units in circuit on the extracted block: unit value 193.26 fF at tt, wiring spread sigma 0.0034 %. |

## Block figures at typical

Figures at tt in fast mode unless marked, from the runs named, with the first integrator
extracted; the plan's budgets are in the right-hand column.

| figure | result | plan | run |
|---|---|---|---|
| OTA DC gain | 59.8 dB (slow mode 60.7 dB) | at least 56 dB | `ota_fast`, `ota_slow` |
| differential phase margin | 80.6 deg (slow 82.1 deg) | at least 70 deg | `ota_fast`, `ota_slow` |
| common-mode phase margin | 84.1 deg (slow 83.6 deg) | at least 70 deg | `ota_fast`, `ota_slow` |
| settling to 0.1 % of 0.55 V, extracted int1 | 42.2 ns | 38 ns | `settle_fast` |
| tau, slew, extracted int1 | 5.72 ns, 68 V/us | at most 5.5 ns, at least 60 V/us | `settle_fast` |
| comparator offset sigma, outermost pair | 3.64 mV (20 draws) | at most 5 mV | `comp_offset` |
| comparator decision at 1 mV | 0.88 ns (1.55 ns at ss_hot) | 2 ns at ss_cold | `comp_check` |
| sampler THD, extracted int1, 80 samples | -128.8 dBc (worst -125.6 dBc at ss_hot, clean-clone run) | at most -80 dBc | `sampler` |
| power, fast | 0.785 mW | 1.15 mW | `sine_fast` |
| power, slow | 0.150 mW | 0.18 mW | `sine_slow` |
| MOSFETs in phasmid_mod | 523 | at most 550 | counted from `ip/` |
