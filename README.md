# Phasmid

Phasmid is a second-order, 3-bit switched-capacitor delta-sigma modulator on SKY130 for the
telemetry and current-sense path of a power-management chip. It converts a 2 Vpp differential
input (common mode 0.8 V, references VREFP = 1.3 V and VREFN = 0.3 V) into a seven-wire
thermometer code at the clock rate, and its output logic `phasmid_out` turns the code into a
registered 3-bit word with an overload flag. Fast mode runs an 8 MHz clock for a 125 kHz band;
slow mode (pin SLOW high) runs a 1 MHz clock for a 15.6 kHz band at one eighth of the OTA bias.
Both modes use an oversampling ratio of 32. It reaches a peak SNDR of at least 72.1 dB in both
modes at every corner over eight mismatch draws (model), and 75.6 dB in one record of a
-2 dBFS sine on transistors at typical, at 1.38 mW in fast mode and 0.24 mW in slow mode. The
user guide is `doc/datasheet.md`.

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
carry only shaped quantization noise. The input is sampled by bootstrapped NMOS switches onto
the first integrator and also goes straight to the quantizer's passive summing node.

## Results

The figures are those of the whole sign-off in a clean clone (`.ci/run`, which runs `make
check`) on commit 7fe6414. The corners are those of the specification: tt (1.8 V, 27 C), ss_hot
(1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Both integrators are their
extracted layouts in every bench that holds them; the other blocks are schematics. "Model" is the
real-number model (`model/phasmid_mod.sv`) with every block figure simulated in the same run at
the corner and mismatch draw; "RTL" and "routed" are the output logic. "Run" names the bench of
`signoff/phasmid.toml`, or of the configuration named; "worst" is the worst corner.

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

The model's noise is an estimate from `.noise` (about 295 uV rms a sample at tt, referred to the
input), not a transient noise simulation. The transistor sine is one 1024-cycle record at one
input phase; a second-order loop's SNDR over such a record moves by several dB with the phase
alone, and the run of 1ad2081, whose circuits differed only in the CMFB's track order, read
80.75 dB. `dc_fast` and `dc_slow` also print `decision_margin_ns`, the least time over the run
from a comparator output edge to the following PH2 rise: 1.18, 1.17, 0.89 and 0.63 ns in fast
mode and 1.11, 1.19, 0.72 and 0.80 ns in slow mode at tt, ss_hot, ss_cold and ff_cold, so every
decision reaches the DAC before PH2; `comp_check` holds the slowest decision (10 uV from the
trip point) before PH2 at every corner. The comparator rows (`comp_check`, the project's own)
are met at every corner, with a decision at 1 mV within 1.54 ns (limit 2 ns) and kickback
within 1.32 mV on the summing node and 1.35 mV on the taps. The crossings of the
specification's ranges, run once outside CI by `make crossings`, are in `doc/crossings.md`.

The whole run took 25.6 minutes on 8 cores and 138.4 CPU-minutes of user and system time, as
`.ci/run` printed them (plan: at most 40 minutes and 200 CPU-minutes); clean-clone runs of the
same simulations on later commits took 26.9 minutes and 148.4 CPU-minutes (836f5fe) and 32.2
minutes and 184.0 CPU-minutes (3d53159), as the machine's speed moved; that of 59619ec, with the
same worst figures, took 70.8 minutes and 386.2 CPU-minutes, over the plan, which
`signoff/pending` lists. The spectrum, the DC transfer and the model's SNDR against amplitude of
the run of 7fe6414 were plotted by `make plots`:

![Output spectrum, sine_fast at tt](doc/img/spectrum_tt.png)

![DC transfer, dc_fast at tt, transistors and model](doc/img/dc_tt.png)

![Peak SNDR against amplitude, model](doc/img/sndr_sweep.png)

The block figures at tt and the design review's tests are in `doc/review.md`.

## Blocks

Every block is a hand-written SPICE subcircuit under `ip/`, sized from the gm/ID and delay
tables under `sizing/tables/` that `make tables` regenerates with ngspice. Both integrators are
also drawn: `layout/phasmid_int1.py` and `layout/phasmid_int2.py` (gdstk) write their GDS, and
both draw their OTA and CMFB with `layout/phasmid_ota.py` for the finger count given. Each is
clean in Magic's and KLayout's DRC, matches its schematic in LVS, and is extracted (capacitance
only) for every bench that holds it; the whole-modulator benches take those netlists with each
transistor's fingers merged into one instance (`scripts/merge_fingers.py`), which simulates the
same (the settling row agreed within 0.001 ns at every corner) and took 37 % less CPU in a
64-cycle run at tt.

In the first integrator's capacitor array the DAC elements sit in rows 3, 1, 5, 0, 4, 6 and 2,
so that the DAC's running error under a linear gradient of gamma a pitch peaks at 2 gamma in y
and 1.71 gamma in x (`scripts/dac_gradient.py`, printed by `make layout`; row order gave
6 gamma). Every DAC bottom-plate route has the same couplings: the spread over the fourteen
units of each one's coupling to its own top plate and virtual ground less that to the other
side's is held within 0.05 fF (`make coupling`). The virtual grounds are drawn as mirror images
over the same nets, and no input pin couples to them.

![Layout of phasmid_int1](doc/img/int1_layout.png)

![Layout of phasmid_int2](doc/img/int2_layout.png)

| cell | contents |
|---|---|
| `phasmid_int1` | first integrator: bootstrapped input switches, Cs1 and a 7-unit DAC per side (cap_mim_m3_1, 190 fF units), Ci1, folded-cascode OTA at 32 fingers, switched-capacitor CMFB |
| `phasmid_int2` | second integrator: one-unit Cs2 and Ci2, the same OTA at a quarter of the current (8 fingers), and the same CMFB |
| `phasmid_sum` | passive summing network, 1 : 2 : 1 from u, x1 and x2, reset in phase 2; u sampled through bootstrapped NMOS switches, so that INP and INN reach no p+ junction |
| `phasmid_comp` | comparator: always-on lvt preamplifier (SP against RP, SN against RN) on matched current-source tails from a local reference, with cascodes against kickback, StrongARM latch, set-reset output latch |
| `phasmid_ladder` | res_high_po threshold ladder with MIM-decoupled taps and the 0.8 V midpoint VCMO |
| `phasmid_clkgen` | non-overlapping phases PH1, PH2, their delayed copies and the comparator strobe from CLK |
| `phasmid_bias` | OTA bias chain from a 10 µA input; SLOW divides the OTA currents by 8 |
| `phasmid_ota`, `phasmid_cmfb`, `phasmid_bootsw` | sub-blocks included by the integrators |
| `phasmid_quant`, `phasmid_mod` | the quantizer level and the whole modulator |
| `phasmid_out` (`rtl/`) | output logic: D0..D6 registered on CLK's rise, counted into a 3-bit code, registered again; overload flag after 16 codes in a row at 0 or 7; active-low reset |
| `phasmid_model` (`model/`) | real-number SystemVerilog model of the loop, one clock cycle a step, in Icarus |

The model takes, for one corner and one mismatch draw, the summing gains and the seven
comparators' trip points at their taps (`tb/model_quant_*.sp`), the OTAs' gain, settling time
constant, slew and swing, the fourteen DAC units and Cs1 and Ci1 in circuit on the extracted
first integrator, and the sampled noise estimated from `.noise` (`tb/model_int_*.sp`). The
command benches `model_fast` and `model_slow` (`scripts/model_bench.py`) simulate those blocks
and then run the model over an amplitude sweep from -40 to -0.5 dBFS, 8192 cycles each. In slow
mode the DAC units, Cs1, Ci1 and PH2's high time come from the same fast-timing deck, with PH2
lengthened by half the difference of the periods, because the clock generator's delays do not
depend on the period; one slow-timing run at tt agreed within 0.0017 % on the units and
gave the same PH2 time. The OTA figures and the noise are simulated at the slow mode's bias. The
output logic is synthesised, placed and routed by the kit's stock OpenROAD flow on sky130hd
(`scripts/flow_bench.py`, `flow/`).

## Ports of phasmid_mod

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | differential input, 0.8 V common mode, ±1 V full scale |
| VREFP, VREFN | input | references, 1.3 V and 0.3 V |
| IBIAS | input | 10 µA sourced from VDD into the pin |
| CLK | input | 50 % duty clock, 8 MHz (fast) or 1 MHz (slow) |
| SLOW | input | high for slow mode |
| D0..D6 | output | thermometer code, D0 the lowest threshold; sample on CLK's rising edge |

`phasmid_out` takes CLK, an active-low reset `rst_n` and D0..D6, and gives `code[2:0]` and
`overload` (`doc/datasheet.md`).

The references and the input may be applied before VDD. INP and INN reach no p+ junction.
VREFP and VREFN reach p+ junctions in the n-well on VDD through the ladder's midpoint, so while
VDD is at 0 part of the ladder current flows out of the VDD pin. VDD must be driven to 0 V, not
left floating, while the references are applied. With VDD at 0, VREFP at 1.3 V, VREFN at 0.3 V
and INP or INN at 1.3 V the pins drew at most 17 µA (VREFP, through the ladder),
13 µA (VREFN) and 3 nA (INP, INN) at tt, ss_hot and ff_cold; while VDD ramped, VREFP and INP
peaked at 23 µA and 40 µA below VDD = 0.9 V (`refs_first` by `signoff sim` on the circuits of
1ad2081, both integrators extracted).

## What you need

- ngspice (45 was used), with the SKY130 kit under `$PDK_ROOT/sky130A`
- `signoff`, the project's sign-off command (`signoff help`)
- Python 3 with numpy, scipy, pytest, matplotlib and gdstk (`requirements.txt`; `make setup`
  installs them)
- Magic, netgen and KLayout, which `signoff` calls for DRC, LVS and extraction
- Icarus Verilog (13 was used) for the model and the logic benches, and OpenROAD with
  OpenROAD-flow-scripts under `$FLOW_HOME` and Yosys for the flow

## Running it

The main job converts a -2 dBFS sine with the whole modulator on transistors at the typical
corner in fast mode, and prints its SNDR and power:

    make sine

The tests that CI runs are the unit tests, the layouts with the DAC gradient and coupling
checks, and the whole sign-off of every configuration in `signoff/`:

    make check

Both commands do their own set-up on a fresh machine, and `.ci/run` prints the whole run's wall
time and the user and system CPU of everything it ran. `make layout` writes
`build/layout/phasmid_int1.gds` and `phasmid_int2.gds` and prints the DAC's gradient peak;
`make extracted` extracts both with Magic (through `signoff extract`) and writes the same
netlists with each transistor's fingers merged into one instance, which the whole-modulator
benches simulate; `make coupling` checks the DAC routes and the virtual grounds on Magic's
netlist; `make cost` prints each bench's run-folder time in the last sign-off run (not its CPU
time when runs share the machine), `make plots`
redraws the plots from it, and `make tables` regenerates the sizing tables. `signoff sim signoff/phasmid.toml BENCH --corner CORNER` runs one
bench at one corner while you work. Longer runs outside CI are make targets: `sine-slow-long`,
`sine-mismatch` (the transistor sine in two fixed-seed mismatch draws, `doc/review.md`),
`refs-first` and `crossings` (each block's shortest bench at the crossings of the
specification's ranges, judged by signoff from `tb/crossings.toml`; `doc/crossings.md`).

## Sign-off

`signoff run signoff/phasmid.toml` runs every bench of the configuration at the corners of the
specification and judges each figure against the locked limits in `signoff/phasmid.limits.toml`
and the project's own rows (the comparator check and the model against the transistor sine).
`signoff run signoff/phasmid_int1.toml` judges the drawn first integrator alone (DRC, LVS,
extraction, its settling row on the extracted netlist and the layout faults), and
`signoff/phasmid_int2.toml` the second (DRC, LVS, extraction and its gain row).
`signoff/phasmid_crossings.toml` holds the settling and slow-mode OTA rows, and the project's
own 45 ns settling row, at the two crossings where blocks once missed them (ff at 125 C and
1.62 V, with nominal and with high passives). The planted faults are patches under
`tests/faults/`, applied to a copy by the faults check: one in the bias decode, one summing
unit left out, three DAC routes detoured in the layout (under a TOPP strap, a TOPN strap and a
VGP strap), and one in the output logic.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`, the list of what is not met or not built yet, with its
reason and, for a missed row, its best figure.

Design failures met on the way are kept in `doc/notes.md`. The design review's cases are in
`doc/design_review.rst`, and the result of each test in `doc/review.md`.
