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
| `phasmid_int2` | second integrator: the same OTA at a quarter of the current, one-unit Cs2 and Ci2 |
| `phasmid_sum` | passive summing network, 1 : 2 : 1 from u, x1 and x2 |
| `phasmid_comp` | comparator: lvt preamplifier with cascodes against kickback, StrongARM latch, set-reset latch |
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

Bring up VDD first, or together with the references and the input. A pin driven above a
supply that is still low forward-biases the PMOS drains into their wells: with the references
and input applied before VDD, the pins drew up to 4.9 mA while VDD ramped (`refs_first` at tt).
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

@RESULTS@

## Noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the
noise of this clocked circuit is an estimate. The model benches take it from `.noise` of the
first integrator held in each phase: the sampled kT/C of Cs1 and the OTA's noise over its
bandwidth, referred to the input and added to every sample as a seeded random value.
@NOISE@

## Plots

@PLOTS@

## Limitations

The figures above come from ngspice at the four corners of the specification (tt at 1.8 V and
27 C, ss at 1.62 V and 125 C, ss at 1.62 V and -40 C, ff at 1.98 V and -40 C), with the first
integrator extracted (capacitance only) and the other blocks as schematics with estimated wire
loads. The peak SNDR in both modes comes from the real-number model, whose blocks are simulated
at the same corner and mismatch draw; the transistor sine runs at tt only. The items that are
not met, with their figures, are listed in `signoff/pending`.
