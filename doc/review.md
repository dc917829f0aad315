# Design review: tests and results

Each case of the design review (`doc/design_review.rst`) is listed with the test or run that
shows its fix and what that run gave. Figures of the cases DR1 to DR10 and C1 are from the
previous step's schematic with estimated wire loads unless a line says otherwise; the cases R1
to R6 and P5 are from the second step and P1 to P4 from the third, on the drawn and extracted first
integrator where a bench holds it. A run named "signoff run" is the whole sign-off in a clean clone; other runs are single
benches by `signoff sim`, or scratch decks where said.

| case | test or run | result |
|---|---|---|
| DR1 | `ota_fast`, `ota_slow` at all four corners; int1 held in PH1 and in PH2 | Met. At every corner and in both modes `gain_phi1_db` and `gain_phi2_db` of int1 agree within 0.02 dB while the loop gains differ by about 9.6 dB (59.6 and 50.0 dB at tt, fast). The worst gain over both integrators and both held states is 57.4 dB (ss_hot, fast). With the bench-only DC paths removed the deck stops with 'operating point without a DC path' and prints no figure (run once while the bench was written). |
| DR2 | `settle_fast`, `settle_slow` against the long-held value; a sensitivity run at tt outside the configuration | Met. `settle_ns` is 31.0 ns at tt and 41.7 ns at ss_hot in fast mode, 178 ns and 233 ns in slow mode. At tt, lowering the OTA gain from 59.8 dB to 49.9 dB with the same gm moved `settle_ns` from 31.07 ns to 30.89 ns (0.6 %); halving IBIAS moved it to 54.67 ns (1.76 times), with tau 1.74 times and slew 0.53 times. |
| DR3 | `tb/switch_ron.sp` at ss_cold over 0.3 V to 1.3 V (run with `sizing/corner_run.py`, not in CI) | Met for every switch in use. At ss_cold: bootstrapped input switch 44-54 Ohm (Ron times Cs1 0.07 ns against T/20 = 6.25 ns); int1's phase-2 switches 56 Ohm; nfet_01v8_lvt transmission gate 5/0.15 with 5/0.35 at most 4.38 kOhm at 0.9 V, 5.83 ns even into 1.33 pF, and the summing, int2 and CMFB gates drive 34-200 fF. For reference at 0.8 V: nfet_01v8 5/0.15 20.9 kOhm, nfet_01v8_lvt 2.19 kOhm, pfet_01v8 4/0.15 5.8 MOhm. |
| DR4 | `ota_fast`, `ota_slow` print `tail_vsd` and `tail_vdsat` | Met. Tail source-drain voltage at ss_cold 0.648 V against a saturation voltage of 0.146 V in fast mode, 0.758 V against 0.065 V in slow mode. |
| DR5 | `dc_fast` prints `decision_margin_ns`, the least time from a D edge after the strobe to PH2's rise | Met at the settling rows, not at every decision. Clean-clone run of 1fbd1d7: 0.81, 0.0016, 0.44 and 0.38 ns in fast mode and 0.98, -0.071, 0.53 and 0.28 ns in slow mode at tt, ss_hot, ss_cold and ff_cold: at ss_hot the slowest decision of a 712-cycle run reaches the DAC at PH2's rise, in slow mode 71 ps after it. `settle_fast` and `settle_slow` switch their DAC bit from a comparator strobed by the clock generator (R2) and are met at every corner; in slow mode at ss_hot 189 ns of the 500 ns phase are left. In the previous step it read -5.2 ns at ss_cold. In the fourth step, with the comparator's current-source tails and int1's OTA at 32 fingers, the margin is positive at every corner (R7). |
| DR6 | `sine_fast` prints `cpu_s_per_cycle`; the whole CI run is timed, `make cost` | Partly met. The clean-clone `.ci/run` of 1fbd1d7 took 1,888 s (31.5 minutes) on 8 cores and `make cost` counted 164.9 CPU-minutes (each run's wall time, eight at once), of which `dc_fast` and `dc_slow` take 98; `sine_fast` printed `cpu_s_per_cycle` = 1.29 there. That is within the 200 CPU-minutes of the whole plan and this step's 35 minutes, not within its 150 CPU-minutes. The final clean-clone run, of f21d1dc (the same decks, the same figures), took 2,380 s (39.7 minutes) and 218.0 CPU-minutes, `sine_fast` at 1.73 s a cycle: the machine ran about a third slower, and that run is over both the step's budget and the plan's 200. 66-cycle runs of `dc_fast` and `dc_slow` from that run's decks, two at once on the idle machine, took 0.92 to 1.04 s a cycle in fast mode and 0.79 to 0.89 s in slow mode over the four corners, against 0.8 s. With the model, the logic and the flow, the clean-clone run of 43a31df took 2,346 s (39.1 minutes, within the plan's 45) and 208.9 CPU-minutes, over the plan's 200 (P1); that of 2099dff, the same simulations, 2,479 s and 238.4 CPU-minutes. The earlier runs of the second step took 46 to 47 minutes and 217 to 226 CPU-minutes; the review's run of the previous step 174 minutes and 875 CPU-minutes. |
| DR7 | `settle_fast` at ss_hot prints `tau_ns` and `overshoot_pct` beside `settle_ns` | Row met, design target missed. On the extracted int1 at ss_hot `settle_ns` is 50.7 ns (limit 55 ns), tau 7.10 ns against the 5.5 ns target, slew 55.8 V/us against 60 V/us: the extracted virtual grounds and top plates carry 260 to 285 fF each. Listed in `signoff/pending`. Met in the fourth step (R8): with int1's OTA at 32 fingers `settle_ns` is 37.2 ns at ss_hot with tau 5.11 ns and slew 87.0 V/us (clean-clone run of 7fe6414). |
| DR8 | `model_fast` and `model_slow` print, in each of 8 draws at every corner, `peak_sndr_db` and `peak_sndr_no_offsets_db` (the same blocks with every trip point at its tap, at the amplitude of the peak) | Done, clean-clone run of 43a31df (model). Mean over the 8 draws with offsets as simulated and zeroed, fast mode: 75.50 and 76.07 dB at tt, 75.40 and 75.42 at ss_hot, 76.11 and 76.58 at ss_cold, 75.78 and 76.44 at ff_cold; slow mode: 75.59 and 75.34, 75.93 and 75.80, 76.18 and 76.04, 75.53 and 75.97. The offsets cost 0.0 to 0.7 dB on average; in the worst draw of each corner 2.2 to 5.0 dB (fast mode at tt 72.50 dB against 76.90 dB zeroed, slow mode at tt 72.25 against 77.21 dB), within the 2 to 5 dB that the plan sets aside. The comparators' largest offset in summing-node volts is 11.7 to 12.9 mV over the draws; g_u is 0.160 (ff_cold) to 0.176 (ss_hot). |
| DR9 | `tests/test_meas.py::test_20mv_reads_one_percent` | Passes: 20 mV of differential error reads 1.00 %FS. |
| DR10 | `startup_fast`, `startup_slow` ramp the references and input with VDD; `make refs-first` applies them first | Met in the fourth step (R11, R12): with INP and INN on no p+ junction and the peaks judged only while VDD is more than 0.4 V below the pin, `refs_first` read at most 17 uA on VREFP, 13 uA on VREFN and 3 nA on INP and INN at VDD = 0 with VREFP at 1.3 V, VREFN at 0.3 V and INP or INN at 1.3 V, and peaks of 23 uA (VREFP) and 40 uA (INP) while VDD ramped, at tt, ss_hot and ff_cold (`signoff sim` on the circuits of 1ad2081, both integrators extracted). Before that, partly met. The start-up rows ramp the references and input with VDD and are met at every corner (at most 0.22 %FS). With the references and input applied first (`refs_first` at tt by `signoff sim`, this step's final circuit), the steady currents at VDD = 0 are 14 uA (VREFP), 10 uA (VREFN), 0.54 mA (INP at 1.05 V, through the summing switches' wells) and 4 uA (INN); while VDD ramps, the pins' peak currents are 2.8 mA (VREFP), 4.9 mA (VREFN), 1.9 mA (INP) and 1.3 mA (INN), above the 1 mA aim, so the README asks for VDD first. The case stands in `signoff/pending`. |
| C1 | `comp_offset` at the outermost tap pair (threshold 6g/7), with the midpoint pair as `offset_mid_mv` | Met. With the new comparator (SP against RP, SN against RN) the outermost pair's offset sigma over 20 draws is 3.64 mV at tt, 3.56 mV at ss_hot, 3.52 mV at ss_cold and 3.82 mV at ff_cold (`signoff sim --samples 20` at each corner), under the row's 10 mV and the plan's 5 mV. |
| R1 | `comp_check` at every corner (own rows); the SNDR routine and `dc_fast`/`dc_slow`, which refuse a record with an output between levels at a clock rise and print `decision_margin_ns` | Met. The comparator alone meets every `comp_check` row at every corner (clean-clone run of 1fbd1d7): no undecided output, no wrong decision and no edge between decisions at 0, 10 uV and 1 mV from the trip point; decision at 1 mV 0.88 ns at tt, 1.55 ns at ss_hot, 1.42 ns at ss_cold, 0.54 ns at ff_cold (limit 2 ns); kickback at most 0.53 mV on the summing node and 1.36 mV on the taps. In the whole modulator the loosened tolerances first left latches at mid level and, once the steps were raised, set held latches the other way at the clock's rise; with `tb/strobe_steps.inc` every record of `dc_fast`, `dc_slow`, `startup_fast` and `startup_slow` at the four corners and of `sine_fast` and `sine_slow` at tt was taken and met in that run (`doc/notes.md` gives the 64-cycle runs behind the window). |
| R2 | `settle_fast`, `settle_slow` take the switching DAC bit from a comparator strobed by the clock generator; `decision_margin_ns` in `dc_fast`, `dc_slow` | Met. On the extracted int1 `settle_fast` reads 33.3 to 50.7 ns over the corners (worst ss_hot, limit 55 ns) in `signoff run signoff/phasmid_int1.toml`. `dc_fast` at tt prints `decision_margin_ns` = 0.48 ns (D settled before PH2's rise); 40-cycle scratch runs (comparator before its nfets moved to L 0.18) gave 1.04 to 2.35 ns before PH2 for D and 0.83 to 1.99 ns for the DAC gates over the four corners. In the fourth step the slowest decision is held before PH2 by `comp_check`'s own row instead (R7). |
| R3 | `make cost` on the final run; 64-cycle scratch runs for the cycle time; tight runs at gear's default tolerances | Partly met. Clean-clone run of 1fbd1d7: 31.5 minutes on 8 cores (aim 35) and 164.9 CPU-minutes (aim 150); the final run of f21d1dc, the same decks on a machine a third slower, 39.7 minutes and 218.0 CPU-minutes (DR6). Three measures were taken in turn: the loosened tolerances (about five times fewer points a cycle), the comparator at 25 MOSFETs with `comp_offset` strobed from a bench edge (4 to 5 s a draw against 53 s), and the extracted int1's fingers merged (412 transistors to 164, 37 % less CPU for the same iterations); the strobe window and the sine's tolerance of 20 took part of that back. The third step's final run, of 43a31df, took 39.1 minutes and 208.9 CPU-minutes with the model's 96 runs (P1). The cycle time is 0.79 to 1.04 s against 0.8 s (DR6). The tight runs at tt did not show the asked agreement: `dc_fast` 0.067 %FS against 0.147 %FS (means one count of the 128-cycle average apart at most, the figure's resolution), `sine_fast` 74.8 dB against 79.6 dB, while 512-cycle records at tolerances of 20 and below scatter over 11 dB (`doc/notes.md`). All three stand in `signoff/pending`. |
| R4 | the decks | Done: `tb/sine.inc`, `tb/startup.inc`, `tb/settle.inc` and `tb/ota.inc` hold each family's body; the OTA figures at tt and ss_hot in both modes were identical before and after, but for the tail's saturation voltage, now read on its replica (at most 0.7 mV apart). |
| R5 | `ota_fast`, `ota_slow` (both integrators); power rows | Met at the specification's corners. int2's OTA runs at 4 of int1's 17 fingers; fast-mode power at tt 0.785 mW (1.14 mW before), slow-mode power 0.150 mW, which meets the 0.18 mW stretch row. At the crossing ff, 125 C, 1.62 V the quarter-current OTA reads 47.35 dB in slow mode, under the 50 dB row (`doc/crossings.md`, listed in `signoff/pending`). In the fourth step int2's OTA runs at 8 of int1's 32 fingers, still a quarter, and the crossing's gain row is met (R9). |
| R6 | the tree | Done: the documents live in `doc/`. |
| P1 | `make cost` on the final run | Model runs within budget, CI over it. Clean-clone run of 43a31df: each `model_fast` or `model_slow` run 0.35 to 0.38 CPU-minutes (limit 0.6), 96 runs with the 32 of the fault `sum_x1_unit` 34.4 CPU-minutes; the whole run 39.1 minutes on 8 cores (limit 45) and 208.9 CPU-minutes (limit 200), of which `dc_fast` and `dc_slow` take 106.8. The run of 2099dff, the same simulations, took 41.3 minutes and 238.4 CPU-minutes. Listed in `signoff/pending`. In the fourth step the summing-unit fault is judged on one nominal model run at tt (`model_fast_tt`) in place of sndr_fast's 32, and the whole run took 25.6 minutes and 138.4 CPU-minutes as `.ci/run` printed them (R21). |
| P2 | `tests/test_model.py::test_trip_shift_moves_threshold_by_shift_over_g` | Passes: with the integrator paths off, a 10 mV trip shift moves the model's threshold in w by 53.0 mV against 10 mV/0.19 = 52.6 mV (0.5 mV ramp steps). |
| P3 | `model_sine_sndr`, `model_sine_histogram` (own rows) at tt; `agree_fast`, `agree_slow`; the fault `sum_x1_unit` | Partly met, clean-clone run of 43a31df. The model on `sine_fast`'s stimulus (mean of eight sampling instants, blocks simulated in the run) reads 80.19 dB against the transistors' 79.64 dB, 0.55 dB apart (limit 1 dB); single model records scatter by 3.4 dB, so the row is a coarse check. The code histograms differ by 3.42 % of the record at codes 0 and 7 (limit 2 %), listed in `signoff/pending`. The DC agreement is 0.33 to 0.45 %FS in fast mode and 0.33 to 0.56 %FS in slow mode (limit 1 %FS), mostly the model's DC gain of 1.008 from its measured Cs1 (`doc/notes.md`). With one x1 summing unit left out `model_fast` read g_1/g_u = 0.999 and a peak of 57.4 dB at tt (`signoff sim` on a patched copy), and the faults check caught it on `sndr_fast`. |
| P4 | the logic bench (`logic.failures`) | Met, clean-clone run of 43a31df: no failed check over 11,627 cycles, with the flag low at +0.9 V and -0.9 V DC and for a -1 dBFS sine of 8192 cycles, and set at +1.1 V and -1.1 V. The bench drives the logic from the ideal model; the longest runs at code 0 or 7 were 5 cycles at +0.9 V, 4 at -0.9 V and 4 for the sine, and 62 to 63 at ±1.1 V, where the flag was high for 95 of 147 cycles. |
| P5 | `scripts/dac_coupling.py` on the extracted int1 (`make coupling`); the layout fault `dac_route_under_top` | Met. The fourteen DAC bottom-plate couplings to their own top plates spread by 0.0251 fF (limit 0.05 fF); VGP and VGN totals differ by 0.21 fF (limit 1 fF). With the fault's detour under one TOPP strap DBP3 rises from 3.84 to 4.32 fF and the check fails (0.49 fF), as the faults check of `signoff/phasmid_int1.toml` requires. `tb/dac_units.sp` measures the units in circuit on the extracted block: unit value 193.26 fF at tt, wiring spread sigma 0.0034 %. |
| R7 | `comp_check`'s own row `comp_ph2_margin`; `decision_margin_ns` in `dc_fast`, `dc_slow`; `settle_fast`, `settle_slow` | Met. The settling decks cannot place their comparator 10 uV from its trip point, since at their tolerance the trip point moves by millivolts with the time steps; `comp_check` instead runs the clock generator with the modulator's loads in its last run and prints PH2's rise less the strobe-to-output time of a 10 uV decision: 1.74, 2.68, 1.85 and 1.23 ns at tt, ss_hot, ss_cold and ff_cold, so the slowest decision reaches the DAC before PH2 and the settling benches' 3 mV step stands for it. In the whole modulator `decision_margin_ns` is 1.18, 1.17, 0.89 and 0.63 ns in fast mode and 1.11, 1.19, 0.72 and 0.80 ns in slow mode (clean-clone run of 7fe6414; -0.071 ns in slow mode at ss_hot before). Why the earlier run read a negative margin was not found. |
| R8 | `settle_fast` at every corner; `phasmid_crossings.toml` at the crossings | Met. int1's OTA at 32 fingers (0.51 mA in fast mode): on the extracted block `settle_ns` 27.3, 37.2, 25.6 and 21.1 ns at tt, ss_hot, ss_cold and ff_cold, tau 2.87 to 5.11 ns (5.11 at ss_hot against the plan's 5.5 ns), slew 108.8 V/us at tt (clean-clone run of 7fe6414); 41.2 ns at ff, 125 C, 1.62 V with high passives and 32.7 ns at ss, 125 C, 1.62 V with low passives, against the own row's 45 ns, the decision inside it (R7). The CMFB's phase tracks had pumped the outputs' common mode low, which sped settling at ss_hot to 32.6 ns in the run of 1ad2081 and left a slow tail at the low-passive crossing (`doc/notes.md`). Before the layout followed, the schematic read 27.9 ns at ss_hot and the extracted 17-finger block 50.7 ns, 9.9 ns of it wiring. Power rose to 1.377 mW in fast mode and 0.239 mW in slow mode (the slow-mode stretch of 0.18 mW is missed, listed in `signoff/pending`). |
| R9 | `ota_slow` in `phasmid_crossings.toml` | Met: 51.3 dB at ff, 125 C, 1.62 V with nominal and high passives (47.35 dB before), with int2's OTA at 8 fingers; at 4 its input pair sat 79 mV from its fold node, out of saturation, and at 6 it read 49.9 dB (schematic). |
| R10 | `signoff/phasmid_crossings.toml` in CI; `tb/crossings.toml` by `make crossings` | The crossings are judged by signoff. CI's configuration holds settle_fast (55 ns and the own 45 ns), ota_gain_slow and both slow-mode phase margins at ff, 125 C, 1.62 V with nominal and with high passives; `scripts/crossings.py` is gone. In the clean-clone run of 7fe6414 the crossings configuration passed: settle_fast 38.7, 41.2 and 32.7 ns at ff with nominal and high passives and at ss with low passives, all at 125 C and 1.62 V (57.18 ns before at ff with high passives), ota_gain_slow 51.3 dB (47.35 dB before), phase margins at least 81.6 and 84.2 deg. The third crossing joined the configuration once `make crossings` (`signoff run tb/crossings.toml`, its table in `doc/crossings.md`) had found int1's slow tail there and it was mended. |
| R11 | `refs_first` at VDD = 0 with each input pin at 1.3 V | Met: INP and INN draw 2 to 3 nA at tt, ss_hot and ff_cold (0.54 mA on INP before; the same runs as DR10), as the summing network samples u through bootstrapped NMOS switches. The two switches add 22 MOSFETs (564 in `phasmid_mod`, plan 550, listed in `signoff/pending`). |
| R12 | `refs_first` | Met: peaks are taken only while VDD is more than 0.4 V below the pin (1.3 V pins: until VDD reaches 0.9 V), and the steady currents at VDD = 0 are printed (DR10). VREFN never sits 0.4 V above VDD, so only its steady current applies. |
| R13 | the model's DC gain against the transistors' in `dc_fast` | Not built yet: `tb/dac_units.inc` still steps INP and INN together; listed in `signoff/pending`. |
| R14 | `quant_cm` (the trip-point deck by `scripts/blocks_quant.py --cm-shift 0.02`, `signoff sim`); `comp_offset` and `comp_check` | Met. With the drive's common mode moved by +-20 mV (18.1 mV on the summing node) the old comparator moved D0 and D6 by 5.35 to 5.80 mV at tt, 0.30 to 0.32 of the shift; with current-source tails from a local reference every threshold moved by at most 0.47 mV (ss_cold) at the four corners, under 0.03 of the shift. Offset sigma of the outermost pair over 20 draws 3.03 mV at ss_cold and 3.04 mV at ff_cold (the middle comparator 4.77 and 4.68 mV); comp_check met at every corner, the decision at 1 mV within 1.54 ns (ss_hot), kickback at most 1.32 mV on the summing node (ff_cold, 0.53 mV before) and 1.35 mV on the taps. Runs by `signoff sim` on the schematic. The clean-clone run of 1ad2081 gave offset sigmas of 3.03 to 3.24 mV (worst ss_hot) and met every comparator row at every corner. |
| R15 | `scripts/dac_gradient.py` on the drawn placement (`make layout`); the model with a 0.02 %/pitch vertical gradient, once | Met. The peak running error of the DAC is 2.00 gamma in y and 1.71 gamma in x a side (P and N cancel in x) with the elements in rows 3, 1, 5, 0, 4, 6, 2; the old row order gave 6.00 and 1.86 gamma. The model with ideal blocks, 289 uV of noise and each element scaled by 0.02 % a pitch of its row's offset, over four seeds (a one-off script, not committed): peak 77.43 dB (77.00 to 77.80) with no gradient, 74.55 dB (74.14 to 74.80) in row order, 77.53 dB (76.93 to 78.03) in the new order. |
| R16 | `make coupling` (`scripts/dac_coupling.py`) on the extracted int1; the layout faults | Met for the DAC and the virtual grounds' routes; one coupling open. The spread of the fourteen units' four-term error is 0.0308 fF (limit 0.05 fF), their couplings to their own top plates alone 0.0251 fF; VGP and VGN differ by 0.053 fF in total. The detours under a TOPP, a TOPN and a VGP strap move the four-term spread to 0.40, 0.33 and 0.21 fF and are caught (the last two read 0.11 and 0.025 fF on the own top plates alone, so the old check passed the VGP one). VGP and VGN now cross the same nets (PH1 1.415 and 1.414 fF, PH2 1.113 and 1.103 fF; they crossed PH1B and PH2B by 0.117 and 0.112 fF before). INP and INN couple to neither virtual ground; Cs1's bottom plates still do by fringe (BSP to VGP 2.18 fF, to VGN 1.83 fF, from 4.71 and 4.10 fF), listed in `signoff/pending`. |
| R21 | `.ci/run` prints the whole run's wall time and the user and system CPU of everything it ran | Done. Clean-clone run of 7fe6414: 25.6 minutes on 8 cores and 138.4 CPU-minutes, within the plan's 40 and 200; the run of 1ad2081 took 25.9 minutes and 136.6 CPU-minutes, and `make cost` summed 135.3 run-folder minutes for it, `dc_fast` and `dc_slow` 67.6 of them. |

## Block figures at typical

Figures at tt in fast mode unless marked, from the clean-clone run of 7fe6414 unless marked,
with both integrators extracted; the plan's budgets are in the right-hand column.

| figure | result | plan | run |
|---|---|---|---|
| OTA DC gain | 59.3 dB (slow mode 60.5 dB) | at least 56 dB | `ota_fast`, `ota_slow` |
| differential phase margin | 81.2 deg (slow 81.9 deg) | at least 70 deg | `ota_fast`, `ota_slow` |
| common-mode phase margin | 86.1 deg (slow 86.3 deg) | at least 70 deg | `ota_fast`, `ota_slow` |
| settling to 0.1 % of 0.55 V, extracted int1 | 27.3 ns | 38 ns | `settle_fast` |
| tau, slew, extracted int1 | 3.73 ns, 108.8 V/us | at most 5.5 ns, at least 60 V/us | `settle_fast` |
| comparator offset sigma, outermost pair | 3.08 mV (20 draws) | at most 5 mV | `comp_offset` |
| comparator decision at 1 mV | 0.97 ns (1.54 ns at ss_hot) | 2 ns at ss_cold | `comp_check` |
| sampler THD, extracted int1, 80 samples | -102.8 dBc (worst -102.2 dBc at ss_cold), at gear's own tolerances; under the modulator's loosened ones it read -130.6 dBc at tt and -97.2 dBc at ff_cold in the run of 1ad2081, and its record after PH1D's fall was refused as incoherent at ss_cold and ff_cold in the run of e232041 (`doc/notes.md`) | at most -80 dBc | `sampler` |
| power, fast | 1.377 mW | 1.15 mW | `sine_fast` |
| power, slow | 0.239 mW | 0.18 mW | `sine_slow` |
| MOSFETs in phasmid_mod | 564 (listed in `signoff/pending`) | at most 550 | counted from `ip/` |
| summing gains g_u, g_1/g_u, g_2/g_u (model's quantizer deck) | 0.171, 2.00, 1.00 | about 0.19, 2, 1 | `model_fast` |
| sampled noise referred to the input, an estimate from `.noise` | 293 to 296 uV rms a sample (fast), 274 to 277 uV (slow) | | `model_fast`, `model_slow` |
| output logic on sky130hd: setup and hold slack, 8 MHz, 5 % derate | 52.17 ns, 0.25 ns; no routing violation | at least 0 | `flow` |

## Mismatch runs

Run once outside CI on commit 32ebe40's decks, by `signoff sim` with fixed seeds at tt, the first
integrator extracted (fingers merged):

| run | draws | result |
|---|---|---|
| `make sine-mismatch` (`sine_fast --samples 2`) | 2 | SNDR 76.9 dB (SNR 81.2 dB, THD -77.8 dB) and 73.0 dB (SNR 80.2 dB, THD -73.4 dB), against 79.6 dB without mismatch; power 0.792 and 0.758 mW |
| `dac_units --samples 4` | 4 | the fourteen units' errors against their mean have a sigma of 0.036 to 0.043 % in each draw (plan: 0.05 % a unit), the largest single error 0.087 %; the unit is 193.3 fF; Cs1 reads 0.75 to 0.80 % above seven mean units |
