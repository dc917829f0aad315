* whole-modulator simulator options
* Gear, because trapezoidal integration rang on the latches and flipped a held comparator
* output. The truncation tolerance is loosened from 7 to 50 and the charge floor from 1e-14 to
* 1e-13 C, and devices whose terminals moved less than the tolerances are not evaluated again
* (bypass): switched-capacitor charge is conserved whatever the step, and together these cut
* the CPU a cycle by about five. doc/notes.md compares them with runs at gear's default
* tolerances; the sine benches set the truncation tolerance to 20 (tb/sine.inc).
.option method=gear klu trtol=50 chgtol=1e-13 bypass=1
