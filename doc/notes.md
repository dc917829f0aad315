# Design notes

Each entry is a failure met while designing, with its cause and its fix.

## Whole modulator: 4.7 s per clock cycle
The first whole-modulator run at tt (64 cycles, schematic) took 4.7 s of CPU per clock cycle,
four times the 1.2 s budget. ngspice spent two thirds of the time loading 661 BSIM4 devices,
at five Newton iterations a time point, and a quarter of the time points were rejected under
gear integration. The whole-modulator decks now use trapezoidal integration and the KLU
solver, which halved the time points and the factor time (1.8 s per cycle on the 8-cycle
profile). A looser truncation tolerance (trtol = 20) reached 1.1 s but let two comparator
latches flip at their reset, giving a thermometer bubble that the default tolerance does not
show, so it is not used.

## Thermometer record: undecided outputs before the first strobe
The SNDR routine refused every record because the comparator outputs sit between levels
until the first strobe after the operating point. The routine now judges only the clock
rises that it uses, after the skipped start-up cycles, and still fails on an undecided output
inside them.

## First integrator: DAC return kicked the floating top plate below ground
The first transistor sine at tt (1024 cycles) read 43.8 dB SNDR, with the third harmonic at
-44 dBc. The DAC units were gated with PH2D, so their bottom plates fell from VREFP to VREFN
at PH2D's fall, after PH2 had opened and before PH1 had closed. The shared top plate floated
then and was kicked down by up to 0.85 V, which turned on the top-plate switch to the
virtual ground and drew a code-dependent charge out of the integrator. The DAC gating now
follows a local complement of PH1, so each unit keeps its code until PH1 has tied the top
plate to VCMI and returns to VREFN only then. The integrator's step then matched u - v within
0.3 % in the loop, where it had drifted by up to 13 % in the first phase after a large step.

## Command benches: the output loads were missing
The first whole run stopped every `dc_fast` and `dc_slow` run at once with "unknown subckt
sky130_fd_sc_hd__inv_1": a command bench receives only the cells that its `cell` list names,
and the kit inverter that loads each output was not among them. The list now names it.

## Bias mirrors off their ratio
The bias mirror gave 0.44 uA against 0.5 uA a unit, and the fast branch 0.88 uA against 3.5 uA,
because 0.5 um fingers sit in the narrow-width region. A first fix at 1 um by 4 um landed on a
model bin edge, where ngspice stopped on a non-positive Pclm. The mirrors now use 2 um fingers
at L = 3 um, and every replica is one finger of the OTA device it copies, since the kit's
models are binned per finger.

## OTA gain at ss_hot
The OTA read 50.2 dB at ss_hot in fast mode: the fold nodes sat at 0.5 V and left the input
pair 0.19 V of source-drain voltage. The NMOS cascode bias now comes from a long diode whose
current falls 2.3 times in slow mode, which keeps the fold nodes at 0.22-0.34 V and the gain at
57.4 dB worst.

## First integrator: tau 6.5 ns at ss_hot
The settling time constant was 6.5 ns at ss_hot against 5.5 ns: switch resistance in series
with Cs1 and the DAC, cascode drain capacitance and the CMFB capacitors all added to it. The OTA
current went from 250 uA to 277 uA, the phase-2 switches from 10 um to 20 um, the DAC PMOS
from 4 um to 8 um, and the CMFB capacitors from 100/50 fF to 70/34 fF. tau is now 5.61 ns and
settling 41.7 ns (limit 55 ns).

## Clock generator: non-overlap too short
The first clock generator gave 1.26 ns of non-overlap at tt, heading under 1 ns at ff_cold. The
delay inverters were lengthened to L = 1 um for the non-overlap and 1.25 um for the PH1D delay:
1.75 ns at tt and 1.22 ns at ff_cold.

## Trapezoidal integration flipped a held latch
In `dc_fast` at tt a comparator output fell from 1.8 V to 0.27 V in one 0.26 ns step as the
bench clock fell, while the latch's own inputs were quiet and the preamplifier enable rang
with alternating sign. Trapezoidal integration rings on stiff nodes; the same 190 cycles under
gear showed no such edge. Every bench now includes `tb/modulator_options.inc` or the
configuration's gear setting, and no deck selects trapezoidal integration.

## Gear at default tolerances cost 4.7 s a cycle
Under gear with KLU a fast-mode cycle at tt took 240 accepted and 84 rejected time points at
8 Newton iterations a point. Raising the truncation tolerance from 7 to 50 and the charge floor
from 1e-14 to 1e-13 C cut that to 65 and 3 points a cycle (40-cycle runs at tt, eight
simulations at once: 1.15 s a cycle against 4.7 s). A switched-capacitor circuit keeps its
charge whatever the step, so the settled values do not move; the tight runs that this setting
is held to are recorded below.

## Sampler read at the wrong instant once int1 carried it
With the sampler bench driving the whole first integrator, the record taken as PH1D starts to
fall read -81.6 dBc at tt. The top plate then already floats on Cs1 and the seven DAC units,
so the voltage across Cs1 follows the input by half while the top-plate charge is frozen. The
record is now taken where PH1 falls through half the supply, as the top-plate switch opens:
-129.5 dBc at tt with default tolerances, -138.9 dBc with the modulator's options.

## Settling bench started from an undefined code
On the extracted int1 the settling bench first failed its band at tt: the operating point,
taken in PH2 before any strobe, left the code comparator's output high, so the integrator
started 0.28 V off and the step ran into the output swing. The bench clock now starts high, so
a strobe sets the code before the first integration. The code comparator's input was also
raised from 1 mV to 3 mV, because 1 mV did not clear its own offset at ss_cold and the code did
not change for the step.

## Extracted int1 settles slower than the schematic
The extracted block carries 284 fF on each top-plate net, 260 fF on each virtual ground and
185-215 fF on the integration capacitors' output plates, against the 10-30 fF of the wire-load
estimates. tau rose from 4.09 ns to 5.72 ns at tt and to 7.10 ns at ss_hot, where
`settle_fast` reads 50.7 ns against 55 ns (ss_cold 40.6 ns).

## Layout: supply short, DAC coupling spread, virtual-ground coupling
The first LVS found VDD and VSS shorted where the side rows' VSS rail and the centre rows' VDD
rail met the buses at one height; the side rows now start higher. The metal-4 top-plate
contact over each MIM unit was counted in extraction and spread the fourteen DAC couplings by
0.067 fF; insetting it 2.4 um brought the spread to 0.025 fF. The two virtual-ground straps ran
side by side and coupled 31 fF; a grounded strap between them brought that to 2.6 fF.

## ff_cold cost five times tt: minimum-length nfets
At ff_cold a modulator cycle took about six times the CPU of tt (184 accepted points a cycle at
22 Newton iterations a point, against 65 at 8). The clock generator alone showed it: 72,000
iterations for 32 cycles against 11,000 at tt, with six to eight Newton failures an edge, each
100 to 200 iterations before the step was cut. It follows the kit's ff model at -40 C for an
nfet at L 0.15 and vanishes between L 0.16 and 0.17; no option (rshunt, cshunt, gmin, vntol,
abstol, pivoting, the solver) and no change of edge rate moved it. The clock generator's and the
bootstrapped switch's nfets moved to L 0.18 and 1.2 times the width, which keeps their drive:
the clock generator at ff_cold then took 13,000 iterations, and the whole modulator 1,545 time
points and 21,900 iterations for 16 cycles against 3,287 and 69,600 (scratch runs, 16 cycles).

## Comparator: kickback without cascodes
The first cut of the new comparator had no cascodes between the input pairs and the load
resistors. X and Y dip about 0.5 V at the strobe, and that reached the inputs through the input
devices' gate-drain capacitance: 3 to 7 mV of kickback on the floating summing node at ff_cold,
and 28 to 31 fF of input capacitance. Cascodes with their gates on VDD brought the kickback to
0.04-0.55 mV and the input to 25 fF, the old cell's value, so the ladder's taps stand.

## Comparator: trip point moved with the time step
With reltol 1e-3 the bisected trip point moved by 1 to 2 mV with the time step, because the
decision rests on a few millivolts riding on a 1.2 V common mode. The comparator benches run at
reltol 1e-4, and `comp_check` at 1e-5 for its last bisection steps.

## Comparator: latches flipped under the modulator's long steps
With the modulator's options (trtol 50) the first cut of the new comparator gave 12 stray D
edges in 40 cycles at tt and 55 at ss_cold: set-reset latches flipped at CK's fall, and one
StrongARM sat at mid level (OA = OB = 0.74 V) through PH2 because a time step was far longer
than the latch's regeneration. The same run at default tolerance was clean. Resetting P1 and P2
as well, doubling the output reset devices and cutting the StrongARM inputs to 1 um2 removed
every stray edge at all four corners (40-cycle runs); at 2 um2 they came back, and at 0.5 um2
the middle-tap offset reached 5 mV.

## comp_offset cost 53 s a draw
The old bench drove the comparator through the clock generator with fine time steps and read
the netlist again at every bisection step. The strobe now comes from a 50 Ohm bench edge and
each bisection step alters sources only: 4 to 5 s of CPU a draw.

## OTA benches probed a device that extraction renumbers
The OTA decks read the tail's saturation voltage from `@m.x1b.xota.xmt...[vdsat]`, which does
not exist once int1 is its extracted netlist, and stopped. They now read it on the tail's
one-finger replica in the bias (same width a finger, length and gate-source voltage); the value
moved by at most 0.7 mV.

## DAC unit bench: meters and time steps
Reading the virtual-ground charge across PH1's fall, or with coarse steps, gave errors of 0.05 to
0.3 % a unit, as large as the mismatch being measured. The bench reads each meter just before
and 10 ns after its bit rises, at 0.2 ns steps (within 0.002 % of 0.1 ns at reltol 1e-4), and
starts the meters from zero, because at 125 C leakage otherwise ran them up to hundreds of volts
and cost the digits a unit needs.

## Open: latches left undecided under the modulator's long time steps
In the clean-clone sign-off run the records of `dc_fast` at ss_hot, ss_cold and ff_cold,
`dc_slow` at tt, ss_hot and ss_cold, `startup_fast` at ss_cold and `startup_slow` at ss_hot and
ss_cold were refused for a comparator output between levels at a clock rise. At ss_hot, 8.06 us
into `dc_fast`, D0 stayed at 20-50 mV after its strobe instead of going to a rail and rose only
at the next PH1: the StrongARM sat at mid level through PH2. With the truncation tolerance at
50 the steps across a decision are far longer than the latch's regeneration time, and gear
integration damps a growing mode at such steps, so a decision that starts from a few microvolts
never completes in the simulation. Runs of `startup_fast` at ss_cold without device bypass, and
with the comparator's nfets back at L 0.15, were refused too (at 6.9 us and 11.1 us). The
comparator alone, at tight tolerance, decides 10 uV within 2.4 ns at every corner. With the
truncation tolerance at 20 (charge floor and bypass kept) the same `startup_fast` at ss_cold was
met (0 %FS), and at 7 too (0.22 %FS), at 2.2 and 3 times the CPU of the run at 50; a whole
sign-off at 20 would cost about twice the present one. The fix to try first is a short step
limit across each strobe's regeneration window in the whole-modulator benches, priced against
the CI budget; a tight run of the 712-cycle DC bench took more than 70 minutes.

## Open: transistor sine at 67.7 dB against 80.3 dB
`sine_fast` at tt reads 67.7 dB (SNR 73.7 dB, THD -68.3 dB), against 80.3 dB in the previous
step under trapezoidal integration. The noise floor rises towards the band edge faster than a
second-order loop should. Runs of the same bench with int1's schematic in place of its
extraction (67.0 dB), int2's OTA at full current (66.6 dB), 1.25 times the bias (67.0 dB) and
without device bypass (64.7 dB) rule out the extraction, int2's current and int1's settling
(0.003 % of the step left at the end of PH2 at ss_cold). The comparator (a mid-level latch as
above would act as a wrong decision) and the loosened tolerances are not yet ruled out.
