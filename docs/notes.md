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
