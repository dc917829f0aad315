* whole-modulator simulator options
* Gear, because trapezoidal integration rang on the latches and flipped a held comparator
* output. The truncation tolerance is loosened from 7 to 50 and the charge floor from 1e-14 to
* 1e-13 C: switched-capacitor charge is conserved whatever the step, and these settings cut the
* time points a cycle by 3.7 (doc/notes.md gives the tight runs they were held to).
.option method=gear klu trtol=50 chgtol=1e-13
