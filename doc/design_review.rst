Design review
=============

The plan was reviewed before any circuit existed, by readers who had no part in it and worked
concrete cases by hand and with an ideal loop model. A second reading of the plan and the
specification added case C1. The first whole circuit was then reviewed on its netlists,
benches and runs (cases R1 to R6), and the plan for the drawn integrator and the model once
more (cases P1 to P5). The built design, with the first integrator drawn and the model and the
output logic in place, was reviewed on its files and on runs made for the review (cases R7 to
R16 and R21). Every case below
changed the design; none eased a limit. The result of each test is kept in
``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A loop break reads beta times A, not the OTA gain: at tt with int1 held in phase 2
       (beta about 0.33) a 56 dB OTA reads 46 dB, and the virtual ground had no DC path.
     - High
     - VGP/VGN brought out as ports; gain is v(OUT)/v(VG) at 10 Hz with a bench-only DC
       path; phase margin by double injection, worst of both held phases.
     - ``ota_fast``, ``ota_slow``: gain in both held states within 0.5 dB while the loop gain
       differs by about 9 dB; the deck fails without the DC path.
   * - DR2
     - The settling target around the ideal step cannot be reached: with beta times A of
       about 205 the static error is 0.49 %.
     - High
     - The band is 0.1 % of the step around the value reached with phase 2 held ten times
       longer; the step passes through Cs1 and the DAC.
     - ``settle_fast``, ``settle_slow``; a sensitivity run on gain and bias.
   * - DR3
     - Switches passing 0.8 V do not conduct at ss_cold: a standard NMOS measured 28 kOhm,
       a PMOS 4 MOhm.
     - High
     - Cs1 and the DAC return to VREFN; mid-rail switches are lvt transmission gates or
       bootstrapped; NMOS at 0.3 V, PMOS at 1.3 V.
     - Switch bench over 0.3 to 1.3 V at ss_cold with Ron times C below T/20.
   * - DR4
     - A pfet_01v8 input pair at 0.45 V input common mode leaves its tail no headroom at
       ss_cold and 1.62 V.
     - High
     - pfet_01v8_lvt pair; input common mode VCMI = VREFN = 0.3 V.
     - ``ota_fast``/``ota_slow`` print the tail's source-drain and saturation voltages.
   * - DR5
     - A standard NMOS comparator pair has no overdrive at 0.8 V and ss_cold; the decision
       runs into phase 2.
     - High
     - nfet_01v8_lvt pairs; strobe to DAC drive within 5 ns at ss_cold and ss_hot.
     - ``dc_fast`` prints the time from the last D edge to phase 2's rise.
   * - DR6
     - The CI time did not add up and the sine run sat at the run limit.
     - Medium
     - Slow-mode sine cut to 32 + 64 cycles for power; 1.2 s per modulator cycle budgeted.
     - A timed whole CI run in a clean clone, with the seconds per modulator cycle.
   * - DR7
     - The first integrator's settling budget had no margin at ss_hot with high capacitance.
     - High
     - tau at most 5.5 ns with 1.25 pF (gm at least 0.7 mS), slew 60 V/us, 70 degrees.
     - ``settle_fast`` at ss_hot prints tau and overshoot beside the settling time.
   * - DR8
     - The comparator offset's cost was understated; the summing gain is 0.15 to 0.2.
     - Medium
     - Offset sigma designed to 5 mV at the real g; the model divides offsets by g.
     - The model at each corner with offsets as simulated and zeroed (not built yet).
   * - DR9
     - Percent of full scale was defined two ways.
     - Medium
     - 1 %FS is 20 mV differential (2 V full scale).
     - Unit test: 20 mV reads 1.00 %FS.
   * - DR10
     - Pins driven before VDD is up forward-bias the PMOS drains into the well.
     - High
     - References and input ramp with VDD in the start-up rows; the power-up order is
       given in the datasheet.
     - A references-first case printing the peak pin current.
   * - C1
     - Signal pair against reference pair on separate tails: at the outer threshold
       (163 mV) each pair is nearly fully steered, its gm is a tenth of the balanced value,
       and 1 % tail mismatch gives about 11 mV of offset, while a bench at zero reference
       passes.
     - High
     - SP is paired with RP and SN with RN, so each pair is balanced at its trip point.
     - ``comp_offset`` at the outermost tap pair, with the midpoint pair as a second figure.
   * - R1
     - A comparator output flipped or stood undecided outside its decision: in a run under
       trapezoidal integration D2 fell 1.5 V in one 0.26 ns step as CLK fell, with the latch
       inputs quiet and its enable ringing with alternating sign.
     - High
     - Every bench uses gear integration (``tb/modulator_options.inc``). The comparator was
       redrawn with fewer devices, no gated preamplifier and a latch that holds between
       strobes. Under the loosened tolerances gear held a regenerating latch at its balance
       point once the step passed a few of its time constants, and Newton set a held latch
       the other way when the clock's rise was taken in one step: every whole-modulator deck
       puts breakpoints across each strobe and each clock rise (``tb/strobe_steps.inc``).
     - ``comp_check`` at every corner: inputs 0, 10 uV and 1 mV from the trip point, no
       undecided output, no wrong decision, no edge between decisions; the SNDR routine
       refuses any record with an output between levels at a clock rise, so the DC and start-up
       rows at every corner and the sine rows at tt test the whole-modulator decks.
   * - R2
     - At ss_cold the code reached the DAC 5.2 ns after PH2's rise, while the settling benches
       held the code static and did not see it.
     - Medium
     - The settling benches take the switching DAC bit from a comparator strobed by the
       clock generator at 1 mV overdrive, so each corner's own decision time is inside the
       settling figure.
     - ``settle_fast`` and ``settle_slow`` at every corner; ``dc_fast`` and ``dc_slow`` print
       ``decision_margin_ns`` at every corner.
   * - R3
     - CI cost about 500 CPU-minutes and did not land on two cores; a slow-mode cycle took
       5.7 s, a ``comp_offset`` draw 2.2 CPU-minutes.
     - High
     - Gear with a looser truncation tolerance held to tight runs; fewer comparator devices;
       ``comp_offset`` strobed from a bench edge; the sampler record cut to 80 samples; the
       extracted int1's fingers merged into one instance each for the whole-modulator benches
       (412 transistors to 164, ``scripts/merge_fingers.py``).
     - ``make cost`` from the final run's logs; the tight runs of ``doc/notes.md``.
   * - R4
     - The fast and slow benches were copies of each other.
     - Low
     - One body a family (``tb/sine.inc``, ``tb/startup.inc``, ``tb/settle.inc``,
       ``tb/ota.inc``) and two short decks that set the mode.
     - The decks.
   * - R5
     - The second integrator's OTA burnt the first one's current for a fifth of the load.
     - Medium
     - ``phasmid_ota`` takes a finger count; the second integrator's runs at a quarter.
     - ``ota_fast``, ``ota_slow`` (both integrators) and the power rows.
   * - R6
     - Two documents folders.
     - Low
     - Everything under ``doc/``.
     - The tree.
   * - P5
     - DAC matching stopped at the plates: a bottom-plate route crossing under a few top-plate
       straps adds 0.15 fF a crossing, up to 10 sigma of a unit.
     - High
     - Every DAC bottom-plate route crosses the same straps; the extracted couplings are held
       within 0.05 fF; the DAC units are measured in circuit on the extracted block.
     - ``scripts/dac_coupling.py`` on the extracted netlist, and the layout fault
       ``dac_route_under_top`` that it must catch.
   * - P1
     - The CI budget left out the model's own block simulations and the fault that reruns the
       model: 64 model runs with seven comparators at 10 s each, and 32 more for the fault,
       came to about 325 CPU-minutes.
     - High
     - The seven comparators bisected together in one deck, the DAC deck at longer steps with
       the same accuracy, the OTA figures and the noise from one held-phase deck; each model
       run within 0.6 CPU-minutes.
     - ``make cost`` from the final run: 0.35 to 0.38 CPU-minutes a model run; the whole CI
       39.1 minutes and 208.9 CPU-minutes, over its 200 (listed as pending).
   * - P2
     - Comparator offsets could be divided by g twice, so a 10 mV offset would act as 280 mV
       in w and the worst of 8 draws would fall from 74.3 to 67.8 dB.
     - High
     - Trip points, taps, offsets and the summing node all in summing-node volts; the model
       divides by g only in its comparison.
     - ``tests/test_model.py``: a 10 mV trip shift moves the threshold in w by 10 mV/g
       (53.0 mV read against 52.6 mV). Passes.
   * - P3
     - The DC agreement rows cannot see what the model adds, the leak formula was wrong, and
       two of the suggested model faults failed no row.
     - Medium
     - ``sine_fast`` also runs the model on its own stimulus and prints the SNDR and
       histogram differences as rows of the project's own; the pole is
       1 - (Cs + C_DAC)/(Ci A); the model fault is one x1 summing unit left out, on
       ``sndr_fast``.
     - ``model_sine_sndr`` and ``model_sine_histogram`` at tt; the fault ``sum_x1_unit``.
       SNDR 0.55 dB apart (met), histogram 3.42 % apart against 2 % (pending); the fault is
       caught on ``sndr_fast``.
   * - P4
     - An overload flag after four cycles at code 0 or 7 would be set inside the input range
       (a -1 dBFS sine 12 to 45 times in 8192 cycles, a 0.9 V input 191 times in 2000).
     - Medium
     - The flag is set after 16 cycles in a row.
     - The logic bench: the flag low at +-0.9 V and for a -1 dBFS sine, set at +-1.1 V.
       No failed check in 11,627 cycles.
   * - R7
     - The code reached the DAC after PH2's rise and nothing said so: ``decision_margin_ns``
       read -0.071 ns in slow mode and 0.0016 ns in fast mode at ss_hot, while the settling
       benches stepped their comparator by 3 mV, which decides faster than the 10 uV case.
     - Medium
     - The code lands before PH2 at every corner: the comparator's own row ``comp_ph2_margin``
       holds PH2's rise after a 10 uV decision, so the settling benches' 3 mV decision, which
       also lands before PH2, stands for the slowest one.
     - ``comp_check`` at every corner; ``decision_margin_ns`` in ``dc_fast`` and ``dc_slow``;
       ``settle_fast`` and ``settle_slow`` at every corner.
   * - R8
     - The first integrator settled with 8 % margin at ss_hot (50.7 ns, tau 7.10 ns against the
       plan's 5.5 ns) and missed at the crossing ff, 125 C, 1.62 V with high passives
       (57.18 ns).
     - High
     - More gm in int1's OTA: 32 fingers in place of 17.
     - ``settle_fast`` at every corner, and at both crossings in
       ``signoff/phasmid_crossings.toml`` with an own row at 45 ns.
   * - R9
     - The second integrator's OTA fell to 47.35 dB in slow mode at ff, 125 C, 1.62 V.
     - Medium
     - int2's OTA at 8 fingers in place of 4, so its input pair stays out of triode.
     - ``ota_slow`` in ``signoff/phasmid_crossings.toml`` at both crossings.
   * - R10
     - The crossings had their own runner and judge, which parsed ``signoff sim``'s output and
       skipped a missing figure.
     - Medium
     - ``tb/crossings.toml`` is a configuration that signoff judges (``make crossings``, outside
       CI); the mended cases are rows of ``signoff/phasmid_crossings.toml``, which CI runs.
     - ``doc/crossings.md`` gives signoff's table of that run; CI's run of the crossings
       configuration.
   * - R11
     - With VDD at 0 and INP at 1.05 V the summing network's transmission gate forward-biased
       its PMOS drain into an n-well on VDD: 0.54 mA steady.
     - High
     - The summing network samples u through bootstrapped NMOS switches; INP and INN reach
       no p+ junction.
     - ``refs_first``: steady pin currents at VDD = 0 with VREFP at 1.3 V, VREFN at 0.3 V
       and INP or INN at 1.3 V.
   * - R12
     - ``refs_first`` counted normal switching current (1.35 pC into VREFN at each PH1 rise)
       as power-up current.
     - Medium
     - Peaks are judged only while VDD is more than 0.4 V below the pin; the steady
       unpowered currents are printed.
     - ``refs_first`` at tt, ss_hot and ff_cold (DR10's figures).
   * - R13
     - Cs1 is measured with a common-mode step and the DAC units and Ci1 differentially, so
       coupling from the other side adds to Cs1 (0.8 % needs only 5 fF) where in operation it
       subtracts; the model's DC gain reads 1.008 against the transistors' 1.000.
     - Medium
     - Step INP up and INN down, take Cs1 from half the difference of the meters and print
       the common-mode figure beside it. Not built yet.
     - The model's DC gain against the transistors' in ``dc_fast``.
   * - R14
     - Each comparator input pair had its own resistor tail, so at the outer taps the pairs ran
       unequal currents and a common-mode shift of the summing node moved D0 and D6 by 0.35 to
       0.45 of the shift, in opposite senses.
     - Medium
     - Matched current-source tails from a local reference inside the comparator, which do
       not follow the tap.
     - The trip-point deck with the common mode moved by +-20 mV; ``comp_offset`` and
       ``comp_check`` at every corner.
   * - R15
     - The DAC units in row order bowed 6 gamma under a vertical gradient of gamma a pitch;
       0.02 %/pitch cost 2.7 dB in the model.
     - Medium
     - The elements sit in rows 3, 1, 5, 0, 4, 6, 2: 2 gamma in y and 1.71 gamma in x.
     - ``scripts/dac_gradient.py`` on the drawn placement (``make layout``); the model with
       0.02 %/pitch once.
   * - R16
     - The coupling check held one of a unit's four coupling terms; a detour reaching only the
       other side's top plate or virtual ground passed. The virtual grounds crossed different
       clock risers, and the Cs1 routes crossed the virtual grounds.
     - High
     - The check judges the spread of the four-term error; VGP and VGN are drawn as mirror
       images over the same nets; the virtual-ground straps moved clear of the Cs1 plates and
       shielded from its routes.
     - ``make coupling``; planted detours under TOPP, TOPN and VGP, each caught.
   * - R21
     - ``make cost`` summed run folders' wall times and left out DRC, LVS, extraction, the
       faults' rebuilds and the tests.
     - Medium
     - ``.ci/run`` prints the user and system CPU and the wall time of the whole run.
     - The clean-clone run's printed figures.

