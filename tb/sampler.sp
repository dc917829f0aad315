* sampler: first integrator's bootstrapped sampler, -1 dBFS at 100 kHz, 8 MHz clock
.include ip/phasmid_bias.spice
.include ip/phasmid_clkgen.spice

* supply, references, bias, clock
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 10
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 10
Vcm vcms 0 {(vrefp+vrefn)/2}
Rcm vcms vcmo 10
Ib vdd ib 10u
Rslow slow 0 50
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
Rclk clks clk 50
Xb vdd 0 ib slow vbn vbnc vbp vbpc vbcm phasmid_bias
Xck vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db ck phasmid_clkgen

* -1 dBFS input, one cycle in 80 clocks
Vinp inps 0 sin(0.8 0.4455 100k)
Vinn inns 0 sin(0.8 -0.4455 100k)
Rinp inps inp 50
Rinn inns inn 50

* first integrator with a fixed code; its virtual ground held at VCMI by the bench, so the
* integrator cannot run to a rail while the input is sampled open loop
Vdh dhs 0 {vdd}
Rdh dhs dh 50
Rdl 0 dl 50
Vvg vgs 0 {vrefn}
Rvgp vgs vgp 10
Rvgn vgs vgn 10
Xi1 vdd 0 inp inn vrefp vrefn vrefn vcmo ph1 ph1d ph2 ph2d dh dh dh dl dl dl dl
+ outp outn outp outn cm cm vgp vgn vbn vbnc vbp vbpc vbcm phasmid_int1

* the rest of the modulator on the clock lines
Cl1 ph1 0 0.5p
Cl2 ph2 0 0.6p
Cl1d ph1d 0 0.5p
Cl2d ph2d 0 0.6p
Clck ck 0 0.25p
Cwx1p outp 0 0.2p
Cwx1n outn 0 0.2p

.include tb/modulator_options.inc
* Gear's own tolerances: under the modulator's loosened ones (truncation 50, charge 1e-13,
* bypass) single samples sat 10 to 20 mV off the sine at ff_cold, the record read -97 dBc there
* against -122 dBc at these, and the record after PH1D's fall read as an incoherent tone at
* ss_cold and ff_cold. They cost about 80 s of CPU a corner against 20 s.
.option trtol=7 chgtol=1e-14 bypass=0

.control
save v(vdd) v(ph1) v(ph1d) v(xi1.topp) v(xi1.bsp) v(xi1.topn) v(xi1.bsn)
tran 5n 11.2u
rusage all

* sample instants, after 8 warm-up cycles
* The record is taken as PH1 falls through half the supply, where the top-plate switch opens
* and freezes the charge that int1 integrates. After that the top plate floats on Cs1 and the
* DAC units, so the voltage across Cs1 follows the input by half while the charge stays put.
* The voltage once PH1D has also fallen is written as a second record, for reference.
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
meas tran tfrozen when v(ph1)=$&half fall=9
meas tran topen when v(ph1d)=$&low fall=9
let vd = v(xi1.bsp) - v(xi1.topp) - v(xi1.bsn) + v(xi1.topn)
let frozen = tfrozen + 125n*vector(80)
let released = topen + 125n*vector(80)
set tranplot = $curplot

setplot new
let instant = {$tranplot}.frozen
setscale instant
let vsample = interpolate({$tranplot}.vd)
wrdata sampler_record.txt vsample

setplot new
let instant = {$tranplot}.released
setscale instant
let vopen = interpolate({$tranplot}.vd)
wrdata sampler_open.txt vopen
echo "sampler: two records of 80 samples written"
.endc
.end
