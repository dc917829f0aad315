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

## Latches left undecided under the modulator's long time steps
In the clean-clone sign-off run of the previous commit the records of `dc_fast` at ss_hot,
ss_cold and ff_cold, `dc_slow` at every corner, `startup_fast` at ss_cold and `startup_slow` at
ss_hot and ss_cold were refused for a comparator output between levels at a clock rise. A rerun
of `dc_fast` at ss_hot to 8.3 us with comparator 0's OA and OB saved showed the cause: the
steps had grown to 0.3-0.8 ns by the time the StrongARM began to regenerate, OA and OB
(5 mV apart) swapped sign once from one step to the next, and then both sat at 0.85-0.94 V for
60 ns of 3.9 ns steps, although the input had meanwhile moved to 142 mV. Gear integration is
stable for a growing mode once the step passes about four of its time constants (about 0.1 ns
here), so the simulation held the latch at its balance point. In 64-cycle runs of `dc_fast`
with every comparator's OA and OB saved, 2 to 10 of the 448 decisions at each of tt, ss_hot,
ss_cold and ff_cold never reached a rail.

The fix is `tb/strobe_steps.inc`, included by every whole-modulator deck: a source that drives
nothing and puts a breakpoint every 0.3 ns from 0.9 to 3.0 ns after the bench clock starts to
fall, so that the step stays near 0.1 ns where the comparators decide. The same 64-cycle runs
then left no decision undecided at any of the four corners, for 1.0 to 1.4 times the Newton
iterations. Single-corner runs of `signoff sim` with this first form of the window (before
the change of the next note) met rows that had been refused: `dc_fast` at ss_hot and at
ff_cold and `dc_slow` at tt at 0.179 %FS each, `startup_fast` at ss_cold at 0 %FS.

## Held latches set the other way at the clock's rise
Two ways of paying for the strobe window made a new failure. With the largest step raised
from a 32nd to an 8th of the period, a decided latch swapped its outputs within the first step
after the bench clock's rise (0.3 to 0.95 ns, in which Newton switched the whole clock
generator at once), in `dc_fast` at tt, `startup_slow` at ss_cold (39.0 us) and `sine_fast` at
tt (4.25 us); those records were refused. The largest step is back at a 32nd of the period, but
`startup_slow` at ss_cold was still refused at 6.0 us: over its 103 strobes, 2 decided latches
changed state in slow mode with device bypass and 4 without it, at a clock rise or, once, in a
31 ns step of the quiet phase. A breakpoint train across the rise (0.3 to 2.1 ns) left 5 such
changes, and the steps showed why: in the periods where they happened ngspice had taken the
rise in one 0.4-1.0 ns step, passing over the breakpoints of both the train and the clock. The
train then repeated from time zero, so its breakpoint at each period's start fell on the
clock's own; repeated from a quarter period on, the same train still let three periods take
the rise in one 6-7 ns step (no latch changed there). Why ngspice drops the breakpoints is not
found.

`tb/strobe_steps.inc` now repeats its pattern from a quarter period on and puts breakpoints at
0.25, 0.75 and 1.3 ns after the clock starts to rise. With it the slow-mode start-up at ss_cold
had no latch change over 103 strobes and no step over 0.22 ns in any rise or strobe window, and
a 64-cycle `dc_fast` at tt none either, for 1.12 times the Newton iterations of the strobe
window alone (1.17 in slow mode). In the clean-clone run of 1fbd1d7 every record of `dc_fast`,
`dc_slow`, `startup_fast` and `startup_slow` at the four corners and of `sine_fast` and
`sine_slow` at tt was taken, and every one of those rows was met.

## Extracted int1: one transistor a finger
Magic extracts every finger of a transistor as a device of its own: the drawn int1 comes out
with 412 transistors for the 163 transistor instances of its schematic, 228 of them on the
OTA's nets, whose 17-finger current devices each gave 17; merged they are 164 (the input pair's
end dummies make one more). The whole modulator thus simulated about 770
transistors against the 523 of its schematic. `scripts/merge_fingers.py` (`make extracted`)
writes Magic's netlist again with the fingers that share all four nets, model, W and L as one
instance with m = k and mult = k (the kit scales mismatch by it) and the mean of their junction
areas and perimeters, on which junction charge and current depend linearly; the capacitors are
copied unchanged. `signoff/phasmid.toml` simulates int1 from it (`extracted`), and signoff
still matches it against the schematic. `int1_settle_fast` on it read 42.2266, 50.7108, 40.6177
and 33.2683 ns at tt, ss_hot, ss_cold and ff_cold against 42.2267, 50.7106, 40.6186 and
33.2682 ns on Magic's netlist (previous clean-clone run). Two 64-cycle `dc_fast` runs at tt at
once took 97 s merged and 154 s unmerged for the same Newton iterations. `signoff/phasmid_int1.toml`
keeps Magic's netlist, so the drawn block's own sign-off and the coupling check read it.

## Transistor sine: a third harmonic made by the truncation tolerance
`sine_fast` at tt read 67.7 dB in the clean-clone run of the previous commit (SNR 73.7 dB,
THD -68.3 dB) and 64.2 dB with the strobe window (SNR 76.4 dB, THD -64.4 dB, the third harmonic
at -64.6 dBc), against 80.3 dB in the step before under trapezoidal integration. The earlier
runs had ruled out the extraction, int2's current, int1's settling and device bypass. 544-cycle
records at tt (a sine in bin 2 of 512, the final strobe window, merged int1, several
simulations at once) gave, as SNDR over bins 1 to 8 and third harmonic:

| truncation tolerance, charge floor, bypass | SNDR | third harmonic | CPU |
|---|---|---|---|
| 50, 1e-13 C, on (the modulator options) | 64.7 dB | -66.3 dBc | 592 s |
| 50, 1e-13 C, off | 63.5 dB | -65.0 dBc | 709 s |
| 50, 1e-13 C, on, largest step a 64th of the period | 65.6 dB | -68.0 dBc | 565 s |
| 20, 1e-13 C, on | 80.3 dB | -82.2 dBc | 816 s |
| 20, 1e-13 C, off | 84.5 dB | -87.2 dBc | 740 s |
| 20, 1e-14 C, on | 73.7 dB | -77.2 dBc | 784 s |
| 12, 1e-13 C, on | 75.2 dB | -78.4 dBc | 973 s |
| 7, 1e-13 C, on | 80.6 dB | -81.2 dBc | 1,046 s |
| gear's defaults (7, 1e-14 C) | 74.3 dB | -75.0 dBc | 1,960 s |

At 50 the harmonic stands out in every variant: the steps through each settling follow the
signal. At 20 and below the records scatter by 11 dB with no order in the tolerance, which is
the spread of a 512-sample record of this loop under different numerical noise rather than a
trend. `tb/sine.inc` sets the tolerance to 20 for the sine benches, at about 1.4 times the CPU
of 50; the DC and start-up benches, which average codes over 100 to 128 cycles, keep 50. The
whole `sine_fast` at tt then read 79.6 dB (SNR 81.6 dB, THD -81.3 dB, 1.02 s a cycle by
`signoff sim` beside four other runs; the same 79.6 dB at 1.29 s a cycle in the clean-clone
run of 1fbd1d7), and at
gear's defaults 74.8 dB (SNR 78.8 dB, THD -75.8 dB, 6.1 s a cycle; first form of the strobe
window, Magic's netlist). Neither record has a code that changes between the end of PH2 and
the following PH1. Both meet the 66 dB row; the 0.5 dB agreement is not shown
(`signoff/pending`).

## Tight runs of the loosened tolerances
Each pair is one bench at tt, once at gear's default tolerances (`signoff sim` in a scratch copy
whose options file holds only gear and KLU) and once as the configuration runs it.

| bench | default tolerances | as configured | agreement asked |
|---|---|---|---|
| `dc_fast` | 0.067 %FS (first form of the strobe window, Magic's netlist); means -0.80134, -0.37054, +0.02902, +0.41071, +0.78125 V | 0.147 %FS; means -0.79911, -0.37054, +0.03125, +0.41295, +0.78125 V | 0.05 %FS |
| `sine_fast` | 74.8 dB | 79.6 dB (tolerance 20) | 0.5 dB |

The DC means differ by one count of the 128-cycle average or none (2.23 mV, 0.11 %FS, the
resolution of the figure), so one pair of runs cannot show 0.05 %FS. The SNDRs differ by
4.8 dB, less than the scatter of the shorter records above, so one pair of runs cannot show
0.5 dB either.

## Model against the transistor sine: one record is one draw
The model run once on `sine_fast`'s stimulus at the strobe instant read 76.3 dB against the
transistors' 79.6 dB (the record of the clean-clone run of f21d1dc, blocks simulated at tt).
Moving the model's sampling instant by 0.5 ns at a time gave records from 74.7 to 84.9 dB:
the loop is chaotic, so any difference of a fraction of a millivolt sends the code sequence its
own way within a few cycles, and a 1024-cycle record with 13 noise bins in the band scatters by
about 3 dB. The transistor record is one such draw. The sine post therefore takes the mean of
eight model records with sampling instants spread over 3.5 ns around the strobe: 80.2 dB, a
difference of 0.55 dB. The code histograms differ at the ends whatever the instant: the model
counts 73 and 80 codes at 0 and 7 against the transistors' 49 and 53, and raising the model's
outermost trip points by 5 % brings them to 58 and 65. The cause is not found; the row stands
in `signoff/pending`.

## Summing gain below the plan's
The plan took g near 0.19 with seven comparator inputs on the summing node. The quantizer's
gain deck reads g_u = 0.169 at tt (0.160 at ff_cold, 0.176 at ss_hot and ss_cold), with
g_1/g_u within 0.2 % of 2 and g_2/g_u of 1. The ladder taps sit at k/21 V (14/84 of the
references a step), which is 2kg/7 for g = 1/6, so the thresholds in w fall 1.3 % inside their
ideal places at tt. A multi-bit quantizer's gain does not move the loop's noise transfer, and the
model takes both the taps and the gains as simulated.

## Model: DC gain from the measured Cs1
`tb/dac_units.sp` reads Cs1 0.79 % above seven mean DAC units on the extracted int1, and the
model takes it as measured, so its DC transfer has a gain of 1.008: at tt (`dc_fast` by
`signoff sim`) its 128-cycle means were -0.8058 and +0.7857 V at -0.8 and +0.78 V, where the
transistors gave -0.7991 and +0.78125 V, within a count of the inputs. The worst difference,
0.33 %FS, meets `agree_fast`. Where the transistors lose the 0.8 % is not found.

## Trip-point deck: a paused transient's message
The trip-point deck stops its transient once a period with `stop when` and resumes it after
altering its test sources. At ss_cold ngspice logged "too many iterations without convergence"
at the first stop and then "simulation interrupted"; resumed, the transient took that time point
again and every strobe decided as the bisection expects. A log check shared with the held-phase
decks failed every ss_cold run on that line (clean-clone run of 3f7c7d4); it now leaves out that
message only where the interruption follows it.

## Input pins on a PMOS well
With VDD at 0 and INP at 1.05 V, the summing network's transmission gate put its PMOS drain on
INP over an n-well tied to VDD, and INP drew 0.54 mA in steady state, a forward-biased junction
and a latch-up trigger on a board whose sensed rail is live first. The summing network now
samples u through bootstrapped NMOS switches (`phasmid_bootsw`), so the input pins reach only
n+ in the grounded substrate. `refs_first` reads 2 to 3 nA on INP and INN at VDD = 0 at tt,
ss_hot and ff_cold.

## refs_first counted switching current
Its peak window ran 2 us into clocked operation, where each PH1 rise draws about 1.35 pC from
VREFN for the DAC units, so the 4.9 mA it reported was normal switching current. The deck now
takes a pin's peak only while VDD is more than 0.4 V below the pin, and prints the steady
currents at VDD = 0 with each input pin at 1.3 V in turn.

## DAC in row order bowed under a gradient
DAC element k sat in array row k + 1, so a vertical gradient of gamma a pitch gave unit errors
gamma (k - 3) and a cumulative error of 6 gamma at mid-code. The elements now sit in rows
3, 1, 5, 0, 4, 6, 2 (the units' positions are unchanged, only their nets move), which peaks at
2 gamma in y, the least that one unit a row allows, and 1.71 gamma in x on each side, where P
and N cancel. In the model with ideal blocks, 289 uV of noise and each element scaled by
0.02 % a pitch of its row's offset, the mean peak over four seeds was 74.55 dB in row order,
77.53 dB in the new order and 77.43 dB with no gradient (a one-off script, not committed).

## The coupling check judged one term of four
`scripts/dac_coupling.py` held each DAC route's coupling to its own top plate alone. A unit's
weight moves by its coupling to its own top plate and virtual ground less that to the other
side's: a planted detour under a VGP strap moved that one term by 0.026 fF, which the old check
passed, and the whole error by 0.26 fF. The check now judges the spread of the four-term error.

## Virtual grounds crossed different clock risers
VGP's route to the input pair crossed the CMFB's PH1B riser and VGN's crossed PH2B (0.117 and
0.112 fF), because each ran at its own track height in the input pair's row. Both now run at
one height above the NMOS cascode row, where they cross the same nets; what is left is 0.012 fF
each of side coupling. A first detour for the VGP fault ran metal 3 within 1.2 um of a MIM
edge (capm.2b_a, capm.11) and was moved to clear it.

## Input nets coupled to the virtual ground
The extracted int1 coupled BSP to VGP by 4.71 fF and to VGN by 4.10 fF (BSN alike), which
adds their 0.61 fF difference to Cs1's weight. The Cs1 channels crossed under the virtual-ground
straps 21 times a net, but most of the coupling was fringe from the seven Cs1 bottom plates on
metal 3 to the straps on metal 4 that ran 0.46 um from every unit's edge; the virtual ground's
route to the input pair also crossed the Cs1 riser, and that riser ran 3 um beside the virtual
ground's spine. The BS path encloses the OTA, so one crossing cannot be avoided. The straps now
run 1.16 um clear of the plates, grounded metal-3 shields lie over the BS channels in each row
gap and over the one crossing, which is made on metal 2, and a grounded riser separates the BS
riser from the spine. BS to VG is now 2.15 fF own and 1.83 fF cross, 0.33 fF apart, all of it
plate fringe that every unit shares; INP and INN couple to neither virtual ground. The planted
VGP detour turns inward, as outward it would short to the new shields.

## Second integrator: virtual ground boxed in by clocks
int1's OTA rows enclose the input pair's gate tracks with the CMFB's phase tracks, so int1's
virtual ground couples to PH1 by 1.64 fF and to PH2 by 1.21 fF in extraction. Drawn the same
way, int2 would have done the same. int2's rows above the input pair are fed from a zone above
and those below from a zone below, PH1B and PH2B are joined outside, and Cs2 and Ci2 sit in two
mirrored arrays beside the OTA: its virtual grounds couple only to their own top-plate switch
(PH2 0.229 fF, PH1 0.018 fF a side). Its right-hand switch row first picked its own track
order (VGP to PH2 0.248 fF against VGN 0.238 fF) and now reuses the left row's.

## First integrator's OTA at 32 fingers outgrew its space
At 32 fingers the single rows of sources and tail and of sinks ran to +-87 um, over the metal-3
buses at +-59.5 to +-66.5 um and into the side rows, and LVS found the supplies shorted. The OTA
module now draws a row that would pass its width (58 um in int1, inside the VSS bus; 33.5 um in
int2, inside its risers) as the fewest stacked rows of the same pattern, each with its share of
every device's fingers and the split rows' gates joined by risers: at 32 fingers the sources and
tail and the sinks are two rows of 16 each. The extra row raised the PMOS cascode row to the
height of the bootstrap row beside it, whose VDD track then crossed the cascode row's phase
tracks (VDD shorted to PH2 in LVS); the bootstrap row now takes VDD from the rail of the PMOS
switch row below it. int1 grew from 62,959 to 66,741 um2 and its wiring from 3,714 to 4,212 fF;
int2's plan holds its OTA up to 10 fingers and the script refuses a taller one.

## First integrator settled with 8 % margin
At ss_hot the extracted int1 settled in 50.7 ns (tau 7.10 ns) and at ff, 125 C, 1.62 V with high
passives in 57.18 ns, against 55 ns. Its schematic read 40.8 and 45.2 ns there: the extraction
added 9.9 and 12.0 ns, from about 0.2 pF of wiring on each output (FBP to FBN 59 fF, FB to the
Cs1 bottom plates 72 fF, FB to VSS 31 fF). int1's OTA now runs at 32 fingers (0.51 mA in fast
mode) with the same input pair, and the extracted block settles in 32.6 ns at ss_hot and 37.1 ns
at that crossing. A wider input pair settled int1 faster at the same current, but took int2's
pair, the same cell at a quarter of the current, into triode at ff, 125 C, 1.62 V in slow mode,
so the pair stays at 150 um.

## Second integrator's gain at ff, 125 C, 1.62 V in slow mode
At 4 fingers int2's input pair sat with its tail at 0.291 V and its gate at 0.3 V, 79 mV from the
fold node, below 4kT/q across the device, and the gain fell to 47.4 dB in slow mode; at 6 fingers
it read 49.9 dB. At 8 fingers it reads 51.3 dB.

## Comparator thresholds followed the summing node's common mode
Each input pair had its own 260 kOhm resistor tail, so a pair's current followed its own inputs:
1.4 and 0.9 uA at the outer taps, and a common-mode shift of the summing node moved D0 and D6 by
0.30 to 0.32 of the shift, in opposite senses. The tails are now matched long NMOS current
sources from a local reference (a res_high_po from VDD into a diode, so that they follow VDD and
the resistor corner as the loads do), and the thresholds move by at most 0.47 mV for an 18 mV
shift. At 0.84 uA a pair at ss_hot the whole modulator's set-reset latches lost their state as
the strobe fell, twice in 450 cycles of dc_fast and dc_slow; at 1.0 uA, as the resistor tails
gave there, none did in 450 fast and 310 slow cycles. The mechanism was not found; it may be
numerical (truncation tolerance 50 and bypass).

## comp_check with the clock generator cost eight times more
Strobing the comparator from the clock generator in every bisection run, to read the PH2 margin
of a 10 uV decision, took 120 to 150 s a corner against 15 to 18 s. The clock generator now runs
only in the last run, which measures its strobe-to-PH2 delay with the modulator's loads.

## CMFB plates pumped by their own phase wires
At ss, 125 C, 1.62 V with low passives the extracted int1's output stayed 0.9 mV outside the
0.1 % band to the end of PH2, where its schematic settled in 23 ns. In the CMFB's switch rows the
tracks were ordered by where they start, which laid int1's local PH2B (5 to 7 fF a plate) and
int2's PH1 (2.3 to 2.6 fF) beside the switched capacitors' plate tracks. Those plates float
between the phases, so each phase edge after a switch had opened left charge that PH1 handed to
CMO, and the outputs' common mode fell every cycle, int1's to 0.67 V and int2's to 0.66 V within
four cycles. The low output left int1's NMOS cascode near the edge of saturation, the gain fell
to about 190 and followed VBNC, and VBNC's recovery from the step's kick (4.7 mV, about 150 ns)
made the tail. Removing only the twelve couplings between PH1B, PH2B and the plates from a copy
of the extracted netlist held the common mode at 0.82 V and settled in 33 ns. The rows now lay
PH1, PH2, PH1B and PH2B on their lowest tracks under a rail track; the couplings are 1.2 to
1.8 fF and int1's common mode stays at 0.807 V. Settling at ss_hot went from 32.6 to 37.2 ns
and at the worst crossing from 37.1 to 41.2 ns: the earlier figures were taken at the pumped
common mode. The settling deck now stops half a time step off its step grid (on it, ngspice's
last step was 0.1 fs and it stopped with 'timestep too small' at ff, 125 C, 1.62 V) and sets
starting guesses on the CMFB control nodes, without which the operating point failed at
ss, -40 C, 1.62 V.

## Sampler record under the loosened tolerances
Once int1's OTA grew to 32 fingers, the sampler bench under the modulator's loosened tolerances
(truncation 50, charge 1e-13, bypass) read -97.2 dBc at ff_cold against -125.8 dBc at worst
before; single samples sat 10 to 20 mV off the sine in a schematic run there, and after the
CMFB's tracks were reordered the record taken after PH1D's fall was refused as an incoherent tone
at ss_cold and ff_cold. The same deck at gear's own tolerances gave clean records: -102.8,
-104.2, -102.2 and -121.6 dBc at tt, ss_hot, ss_cold and ff_cold. The sampler deck now runs at
gear's own tolerances, at about 80 s of CPU a corner against 20 s.
