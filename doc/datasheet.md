# Phasmid datasheet

Phasmid is a second-order, 3-bit switched-capacitor delta-sigma modulator for SKY130, meant for
the telemetry and current-sense path of a power-management chip. It converts a 2 Vpp
differential input into a seven-wire thermometer code at the clock rate, and the output logic
`phasmid_out` turns that code into a registered 3-bit word with an overload flag. A mode pin
selects the fast mode (8 MHz clock, 125 kHz band) for a digital buck loop or the slow mode
(1 MHz clock, 15.6 kHz band, one eighth of the OTA bias) for rail and temperature telemetry.
Both modes use an oversampling ratio of 32. The clock, the references and a 10 µA bias current
come from outside the IP.

## Block diagram

    INP/INN ──┬── bootstrapped S/H ─► Σ ─► INT1 ──x1──► INT2 ──x2──┐
              │                       ▲      │                    │
              │                       │      ▼                    ▼
              └─────────── u ───────► summing node  w = g·(u + 2·x1 + x2)
                                      │                           │
                        7-unit MIM DAC ◄── D0..D6 ◄── 7 comparators against ladder taps
                        (VREFP/VREFN)                 (res_high_po, VREFP..VREFN)
                                                          │
                                               D0..D6 ─► phasmid_out ─► code[2:0], overload

The loop uses input feedforward with a unity signal transfer function, so both integrators
carry only shaped quantization noise. The noise transfer function is (1 - z^-1)^2. The input is
sampled by bootstrapped NMOS switches onto the first integrator and also reaches the passive
summing node directly. Seven dynamic comparators compare the summing node with the taps of a
resistor ladder between the references, and their thermometer code drives a unit-capacitor DAC
without element shuffling. Its units are sized so that their mismatch keeps the DAC's harmonics
below the SNDR limit.

| cell | contents |
|---|---|
| `phasmid_int1` | first integrator (drawn): bootstrapped input switches, Cs1 and a 7-unit DAC per side (190 fF MIM units), Ci1, folded-cascode OTA, switched-capacitor CMFB |
| `phasmid_int2` | second integrator (drawn): the same OTA at a quarter of the current, one-unit Cs2 and Ci2 |
| `phasmid_sum` | passive summing network, 1 : 2 : 1 from u, x1 and x2, with bootstrapped NMOS input switches |
| `phasmid_comp` | comparator: lvt preamplifier on matched current-source tails, cascodes against kickback, StrongARM latch, set-reset latch |
| `phasmid_ladder` | res_high_po threshold ladder with decoupled taps and the 0.8 V midpoint |
| `phasmid_clkgen` | non-overlapping phases and the comparator strobe from CLK |
| `phasmid_bias` | OTA bias from the 10 µA input; SLOW divides the OTA currents by 8 |
| `phasmid_out` | output logic: thermometer to binary, registered, overload flag (synthesised on sky130hd) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | differential input, 0.8 V common mode, ±1 V full scale |
| VREFP, VREFN | input | references, 1.3 V and 0.3 V |
| IBIAS | input | 10 µA sourced from VDD into the pin |
| CLK | input | 50 % duty clock, 8 MHz (fast) or 1 MHz (slow) |
| SLOW | input | high for slow mode |
| D0..D6 | output | thermometer code of the modulator, D0 the lowest threshold |
| rst_n | input | active-low reset of `phasmid_out`, asynchronous |
| code[2:0] | output | count of ones of D0..D6, registered on CLK's rising edge |
| overload | output | high while the last 16 codes were each 0 or 7 |

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| supply VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 125 C |
| VREFP, VREFN | | 1.3 V, 0.3 V | |
| input common mode | | 0.8 V | |
| differential input for full scale | | ±1 V (2 Vpp) | |
| clock, fast mode | | 8 MHz | |
| clock, slow mode | | 1 MHz | |
| bias current into IBIAS | | 10 µA | |

The references are driven through 10 Ω and the inputs through 50 Ω a side in every bench, and each
D output drives one sky130_fd_sc_hd__inv_1 load. Full scale is set by the references: a
differential input of VREFP - VREFN gives code 7 on average.

## Power-up

You can apply the references and the input before VDD. INP and INN reach no p+ junction.
VREFP and VREFN reach p+ junctions in the n-well on VDD through the ladder's midpoint, so while
VDD is at 0 part of the ladder current flows out of the VDD pin. VDD must be driven to 0 V, not
left floating, while the references are applied.
With VDD at 0, VREFP at 1.3 V, VREFN at 0.3 V and INP or INN at 1.3 V, VREFP drew 17 µA (the
ladder's current), VREFN 13 µA and INP and INN 3 nA at most, and while VDD ramped to 0.4 V below
them VREFP and INP peaked at 23 µA and 40 µA (`refs_first` at tt, ss_hot and ff_cold by
`signoff sim` on the circuits of 1ad2081, both integrators extracted).
Then start the clock and hold rst_n low for at least one clock cycle. The modulator biases
itself: its bootstrap capacitors, switched-capacitor CMFB and bias chain settle within the
first 32 cycles after the ramp, which the start-up rows check in both modes at every corner.

## Using the output

The comparators decide at the fall of PH1, about half a period after CLK rises, and D0..D6 are
valid from 5 ns after that until the next decision. `phasmid_out` samples them on CLK's rising
edge, counts the ones into a 3-bit code (so a bubble in the thermometer code costs one LSB,
never more) and registers the count again, so code lags D by one clock cycle. The output
level of code k is (2k - 7)/7 of full scale. The decimation filter that follows must take its
samples from code on CLK's rising edge.

The overload flag rises with the 16th code in a row that is 0 or 7 and falls with the first code from 1
to 6. In range the longest such runs of the ideal loop are 7 cycles at 0.95 of full scale and 14
at 0.97, so the flag stays low for DC inputs up to ±0.9 V and for a -1 dBFS sine, and it is set
at ±1.1 V. While rst_n is low, code reads 3 and the flag is low.

## Performance

The figures below come from one run of the whole sign-off in a clean clone of commit 7fe6414
(`.ci/run`). Every row holds at the four corners of the specification unless it names one:
tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C).
"Extracted" means both integrators' extracted netlists with the other blocks as schematics;
"model" means the real-number model with every block figure simulated in the same run at that
corner and mismatch draw. The rows marked "own" are the project's checks beyond the
specification.

| row | limit | result | worst | view | run |
|---|---|---|---|---|---|
| sndr_fast: peak SNDR, fast mode, 8 draws at each corner (stretch 72 dB) | at least 66 dB | 72.11 dB (72.11 to 78.65 dB), stretch met | ff_cold, draw 5 | model | `model_fast` |
| sndr_slow: peak SNDR, slow mode, 8 draws at each corner | at least 66 dB | 72.17 dB (72.17 to 78.25 dB) | ff_cold, draw 5 | model | `model_slow` |
| sine_tt: SNDR, fast mode, -2 dBFS sine, 1024 cycles, one record | at least 66 dB | 75.57 dB (SNR 76.3 dB, THD -77.9 dB) | tt only | extracted | `sine_fast` |
| power_fast | at most 2 mW | 1.377 mW | tt only | extracted | `sine_fast` |
| power_slow (stretch 0.18 mW) | at most 0.3 mW | 0.239 mW, stretch missed | tt only | extracted | `sine_slow` |
| ota_gain_fast, ota_gain_slow | at least 50 dB | 57.2 dB, 59.1 dB | ss_hot | extracted | `ota_fast`, `ota_slow` |
| int2_gain_fast | at least 50 dB | 57.1 dB | ss_hot | extracted int2 | `ota_fast` of `phasmid_int2.toml` |
| pm_dm_fast, pm_dm_slow | at least 60 deg | 80.8 deg, 81.4 deg | ss_cold, ss_hot | extracted | `ota_fast`, `ota_slow` |
| pm_cm_fast, pm_cm_slow | at least 60 deg | 82.5 deg, 84.5 deg | ss_cold | extracted | `ota_fast`, `ota_slow` |
| settle_fast, settle_slow | at most 55 ns, 440 ns | 37.2 ns, 182 ns | ss_hot | extracted | `settle_fast`, `settle_slow` |
| int1_settle_fast | at most 55 ns | 37.0 ns | ss_hot | extracted int1 | `settle_fast` of `phasmid_int1.toml` |
| settle_fast and settle_fast_margin (own, 45 ns) at three crossings | at most 55 ns, 45 ns | 41.2 ns (32.7 and 38.7 ns at the others) | ff, 125 C, 1.62 V, high passives | extracted | `settle_fast` of `phasmid_crossings.toml` |
| ota_gain_slow at three crossings | at least 50 dB | 51.3 dB | ff, 125 C, 1.62 V | extracted | `ota_slow` of `phasmid_crossings.toml` |
| comp_offset: sigma of 20 draws, outermost pair | at most 10 mV | 3.24 mV (3.03 to 3.08 mV elsewhere) | ss_hot | schematic | `comp_offset` |
| sampler_thd, -1 dBFS at 100 kHz | at most -74 dBc | -102.2 dBc (-102.8 to -121.6 dBc elsewhere) | ss_cold | extracted int1 | `sampler` |
| startup_fast | at most 1 %FS | 0.22 %FS (0 elsewhere) | ss_cold | extracted | `startup_fast` |
| startup_slow | at most 1 %FS | 0.22 %FS (0 elsewhere) | ss_hot | extracted | `startup_slow` |
| dc_fast | at most 1 %FS | 0.161 %FS (0.067 to 0.085 elsewhere) | ss_hot | extracted | `dc_fast` |
| dc_slow | at most 1 %FS | 0.179 %FS (0.063 to 0.138 elsewhere) | ss_cold | extracted | `dc_slow` |
| agree_fast: model against transistors, five DC inputs | at most 1 %FS | 0.335 %FS | every corner | model, extracted | `dc_fast` |
| agree_slow | at most 1 %FS | 0.446 %FS (0.223 to 0.335 elsewhere) | ff_cold | model, extracted | `dc_slow` |
| logic_bench: failed checks around the model | 0 | 0 in 11,627 cycles | one run | RTL and model | `logic` |
| logic_reset: unknown outputs after reset | 0 | 0 | one run | RTL | `logic` |
| flow_setup, flow_hold: slack at 8 MHz, 5 % derate | at least 0 ns | 52.17 ns, 0.25 ns | slow, fast Liberty | routed | `flow` |
| flow_route: violations after detailed routing | 0 | 0 | one run | routed | `flow` |
| comp_ph2_margin (own): PH2's rise after a 10 uV decision | at least 0 ns | 1.23 ns (2.68 ns at ss_hot) | ff_cold | schematic | `comp_check` |
| model_sine_sndr (own): model on the sine's stimulus | at most 1 dB | 4.38 dB (model 79.95 dB, transistors 75.57 dB), missed (`signoff/pending`) | tt only | model, extracted | `sine_fast` |
| model_sine_histogram (own): largest code-count difference | at most 2 % | 1.01 % | tt only | model, extracted | `sine_fast` |

The model's peak SNDR is 72.11 dB in the worst of its 64 runs (two modes, four corners, eight
draws); the untrimmed comparator offsets are the largest single cost in the worst draws. The
transistor sine at tt reads 75.57 dB in one record at one input phase (80.75 dB in the run of
1ad2081, whose circuits differed only in the CMFB's track order); the model on the same stimulus
reads 79.95 dB as the mean of eight sampling instants, whose records spread by 2.1 dB. One
record does not resolve a difference of a few dB, and the comparison stands in
`signoff/pending`.

## Noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the
noise of this clocked circuit is an estimate. The model benches take it from `.noise` of the
first integrator held in each phase: the sampled kT/C of Cs1 and the OTA's noise over its
bandwidth, referred to the input and added to every sample as a seeded random value.
The estimate is 293 to 296 µV rms a sample at tt in fast mode (318 to 319 µV at ss_hot, 236 to
239 µV at ss_cold) and 274 to 277 µV in slow mode, referred to the differential input, over the
eight draws of the clean-clone run of 7fe6414. Spread evenly over the Nyquist band it leaves 1/32 of that power in the signal band, which alone would limit the
SNR of a -2 dBFS sine to about 81 dB. The transistor sine is a noiseless transient, so its
75.57 dB holds no circuit noise.

## Plots

Each plot was drawn by `make plots` from the clean-clone run of 7fe6414, and its title names
the run.

The output spectrum of the -2 dBFS sine at tt, on transistors with both integrators
extracted, 1024 cycles after 32 (`sine_fast`):

![Output spectrum](img/spectrum_tt.png)

The model's SNDR against input amplitude in both modes, every draw at tt and the worst run of all
corners and draws (`model_fast`, `model_slow`):

![SNDR against amplitude](img/sndr_sweep.png)

The DC transfer at tt, the 128-cycle mean code of the transistors and of the model at five
inputs, and their errors (`dc_fast`):

![DC transfer](img/dc_tt.png)

The drawn integrators, from `layout/phasmid_int1.py` and `layout/phasmid_int2.py` (`make
layout`):

![Layout of phasmid_int1](img/int1_layout.png)

![Layout of phasmid_int2](img/int2_layout.png)

## Limitations

The figures above come from ngspice at the four corners of the specification (tt at 1.8 V and
27 C, ss at 1.62 V and 125 C, ss at 1.62 V and -40 C, ff at 1.98 V and -40 C), with both
integrators extracted (capacitance only) and the other blocks as schematics with estimated wire
loads; two crossings of the specification's ranges (ff at 125 C and 1.62 V) are held in CI
for the settling and slow-mode OTA rows. The peak SNDR in both modes comes from the real-number model, whose blocks are simulated
at the same corner and mismatch draw; the transistor sine runs at tt only. The items that are
not met, with their figures, are listed in `signoff/pending`.
