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
